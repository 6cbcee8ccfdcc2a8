* Caelith trim current against code
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
.include benches/fixture.spice
.include benches/seed.spice

.option klu

.param vdd=1.2 code=0

* caelith with ammeters in the trim's PG and ITRIM pins and in the core's supply (2 IP)
.subckt caelith_probed VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0
Vcore VDD VDDC 0
Xbmc VDDC VSS PG NG PG B VREF caelith_bmc
Xea VDD VSS PG PG B NG caelith_ea
Xstack VDD VSS PG ITRIM VREF caelith_stack
Xtrim VDD VSS PGT TRIM3 TRIM2 TRIM1 TRIM0 ITT caelith_trim
Xstartup VDD VSS NG PG B VREF caelith_startup
Vpg PG PGT 0
Vitrim ITT ITRIM 0
XCF VREF VSS cap_cmim w=18u l=18u
Xwires VSS PG NG B ITRIM VREF caelith_wires
.ends caelith_probed

* supply through 10 ohm, trim pins, next stage
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith_probed
Xload vref vdd 0 caelith_load
.nodeset v(xdut.ng)={seed_ng}

.control
set seed_ng_node = xdut.ng
.include benches/seed.control
let corner_temp = $temp

* save VREF, B against A, the trim's pin currents, the core's supply and the trim's unit groups
save v(vref) v(xdut.b) v(xdut.pg) v(xdut.itrim) i(v.xdut.vpg) i(v.xdut.vitrim) i(v.xdut.vcore)
save @n.xdut.xtrim.xmu3_1.nsg13_lv_pmos[ide] @n.xdut.xtrim.xmu3_2.nsg13_lv_pmos[ide]
save @n.xdut.xtrim.xmu3_3.nsg13_lv_pmos[ide] @n.xdut.xtrim.xmu3_4.nsg13_lv_pmos[ide]
save @n.xdut.xtrim.xmu2_1.nsg13_lv_pmos[ide] @n.xdut.xtrim.xmu2_2.nsg13_lv_pmos[ide]
save @n.xdut.xtrim.xmu1_1.nsg13_lv_pmos[ide] @n.xdut.xtrim.xmu0_1.nsg13_lv_pmos[ide]

* sweep from the corner's temperature up to 70 C and down to 0 C in 1 C steps
* Both sweeps start from the seeded point at the corner's temperature, so that 0, 27 and 70 C
* are continuation points of the same operating point.
foreach stop 70 0
  let sweep_stop = $stop
  let sweep_step = 1
  if sweep_stop lt corner_temp
    let sweep_step = -1
  end
  * skip a sweep that would hold one point: the other one starts at that temperature
  if corner_temp eq sweep_stop
    continue
  end
  dc temp $&corner_temp $&sweep_stop $&sweep_step

  * pick 0, 27 and 70 C when the sweep reaches them
  let temps = corner_temp + sweep_step*vector(length(v(vref)))
  foreach point 0 27 70
    let hit = abs(temps - $point) lt 0.01
    if vecmax(hit) gt 0
      let index = 0
      while hit[index] lt 1
        let index = index + 1
      end

      * currents into ITRIM and PG, each positive into the node
      * The PMOS model gives each terminal current as the current out of the terminal into its node.
      let ip = i(v.xdut.vcore)[index]/2
      let bit3 = (@n.xdut.xtrim.xmu3_1.nsg13_lv_pmos[ide][index] + @n.xdut.xtrim.xmu3_2.nsg13_lv_pmos[ide][index] + @n.xdut.xtrim.xmu3_3.nsg13_lv_pmos[ide][index] + @n.xdut.xtrim.xmu3_4.nsg13_lv_pmos[ide][index])
      let bit2 = (@n.xdut.xtrim.xmu2_1.nsg13_lv_pmos[ide][index] + @n.xdut.xtrim.xmu2_2.nsg13_lv_pmos[ide][index])
      let bit1 = @n.xdut.xtrim.xmu1_1.nsg13_lv_pmos[ide][index]
      let bit0 = @n.xdut.xtrim.xmu0_1.nsg13_lv_pmos[ide][index]

      * print the figures of this temperature, currents as ratios to IP
      let vref_mv = v(vref)[index]*1000
      let balance_mv = (v(xdut.b)[index] - v(xdut.pg)[index])*1000
      let ip_na = ip*1e9
      let dac_ip = i(v.xdut.vitrim)[index]/ip
      let pg_in_pa = -i(v.xdut.vpg)[index]*1e12
      let bit3_ip = bit3/ip
      let bit2_ip = bit2/ip
      let bit1_ip = bit1/ip
      let bit0_ip = bit0/ip
      echo "vref_mv_t$point = $&vref_mv"
      echo "balance_mv_t$point = $&balance_mv"
      echo "ip_na_t$point = $&ip_na"
      echo "dac_ip_t$point = $&dac_ip"
      echo "bit3_ip_t$point = $&bit3_ip"
      echo "bit2_ip_t$point = $&bit2_ip"
      echo "bit1_ip_t$point = $&bit1_ip"
      echo "bit0_ip_t$point = $&bit0_ip"
      echo "pg_in_pa_t$point = $&pg_in_pa"
    end
  end
  destroy all
end
.endc
.end
