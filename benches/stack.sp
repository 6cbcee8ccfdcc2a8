* Caelith stack output from a mirror bias
.include benches/fixture.spice

.param vdd=1.2 ip=36n

* supply through 10 ohm
Vsupply supply 0 DC {vdd}
Rsupply supply vdd 10

* PG from a copy of the mirror diode MP1, ten units carrying IP
Ibias pg 0 DC {ip}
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

* code-8 trim current: the four units of the TRIM3 group on PG
XMT_1 itrim pg vdd vdd sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMT_2 itrim pg vdd vdd sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMT_3 itrim pg vdd vdd sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMT_4 itrim pg vdd vdd sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u

* stack and next stage
Xstack vdd 0 pg itrim vref caelith_stack
Xload vref vdd 0 caelith_load

.control
op
let vref_mv = v(vref)*1000
let itrim_mv = v(itrim)*1000
echo "vref_mv = $&vref_mv"
echo "itrim_mv = $&itrim_mv"
.endc
.end
