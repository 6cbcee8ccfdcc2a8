* Caelith trim current against code
.include benches/fixture.spice

.param vdd=1.2 ip=36n vitrim=0.125

Vsupply supply 0 DC {vdd}
Rsupply supply vdd 10

* PG from a copy of the mirror diode MP1, ten units carrying IP
Vip pg ipsink 0
Ibias ipsink 0 DC {ip}
XMB_1 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_2 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_3 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_4 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_5 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_6 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_7 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_8 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_9 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB_10 pg pg vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one trim at each of codes 0, 8 and 15, its ITRIM held by a source
* ITRIM is held at 125 mV at every corner (the stack gives 112 to 140 mV). The steering keeps
* each group's drain one VSG up, so the current moved by at most 0.02% between 0 and 0.4 V at each corner.
Xpins00 t3_00 t2_00 t1_00 t0_00 caelith_pins_dc code=0 vdd={vdd}
Xtrim00 vdd 0 pg t3_00 t2_00 t1_00 t0_00 itrim00 caelith_trim
Vitrim00 itrim00 0 DC {vitrim}
Xpins08 t3_08 t2_08 t1_08 t0_08 caelith_pins_dc code=8 vdd={vdd}
Xtrim08 vdd 0 pg t3_08 t2_08 t1_08 t0_08 itrim08 caelith_trim
Vitrim08 itrim08 0 DC {vitrim}
Xpins15 t3_15 t2_15 t1_15 t0_15 caelith_pins_dc code=15 vdd={vdd}
Xtrim15 vdd 0 pg t3_15 t2_15 t1_15 t0_15 itrim15 caelith_trim
Vitrim15 itrim15 0 DC {vitrim}

.control
op

* trim current over IP at each code
let itrim_ip_code00 = i(vitrim00)/i(vip)
let itrim_ip_code08 = i(vitrim08)/i(vip)
let itrim_ip_code15 = i(vitrim15)/i(vip)
echo "itrim_ip_code00 = $&itrim_ip_code00"
echo "itrim_ip_code08 = $&itrim_ip_code08"
echo "itrim_ip_code15 = $&itrim_ip_code15"

* worst distance from code x IP/20, in steps of IP/20
let law_error_lsb = abs(20*itrim_ip_code00)
if abs(20*itrim_ip_code08 - 8) gt law_error_lsb
  let law_error_lsb = abs(20*itrim_ip_code08 - 8)
end
if abs(20*itrim_ip_code15 - 15) gt law_error_lsb
  let law_error_lsb = abs(20*itrim_ip_code15 - 15)
end
echo "law_error_lsb = $&law_error_lsb"
.endc
.end
