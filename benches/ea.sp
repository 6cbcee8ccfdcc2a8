* Caelith error amplifier gain and offset

.param vdd=1.2 ip=36n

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

* NG target: a copy of M1, two 1/10 um units in series carrying IP with the drain at A
* Bng drives the copy's gate until its drain sits at PG, as the amplifier does for M1 in the core.
* Its drive is bounded to 0 to 1 V, because a linear gain found a false point with the gate near
* -940 V, where gate tunnelling carries IP.
Ing vdd m1d DC {ip}
XM1_1 m1d ngref m1s 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_2 m1s ngref 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Bng ngref 0 V = 0.5 + 0.5*tanh(1000*(v(m1d) - v(pg)))

* next stage: the strings of M1, M2 and MK as in the core, gates on NG
.subckt mirror_gates NG A B GB
XM1_1 A NG M1S 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_2 M1S NG 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_1A B NG M2S1 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_1B M2S1 NG 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_2A B NG M2S2 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_2B M2S2 NG 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_3A B NG M2S3 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_3B M2S3 NG 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_4A B NG M2S4 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_4B M2S4 NG 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_1 GB NG K1 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_2 K1 NG K2 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_3 K2 NG K3 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_4 K3 NG 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror_gates

* amplifier with INP on PG and INN from a DC feedback that holds OUT at the NG target plus vshift
* Bx sets INP - INN, up to 20 mV either way with a gain of 1000 near the balance. The input is read
* on its own small node, because the difference of PG and INN carries the tolerance of both.
Vshift shift 0 DC 0
Bx x 0 V = 0.02*tanh(50000*(v(ngref) + v(shift) - v(out)))
Binn inn 0 V = v(pg) - v(x)
Xea vdd 0 pg pg inn out caelith_ea

* next stage on OUT, its drains on buffered copies of A, B and GB (one VSG below A)
* The buffers keep the strings' currents out of PG and INN.
Ea abuf 0 pg 0 1
Eb bbuf 0 inn 0 1
Egb gsum 0 pg 0 1
Vgb gsum gbuf 0.3
Xgates out abuf bbuf gbuf mirror_gates

* guess the operating point, with the values of benches/seed.spice at tt
* Without the guesses the first operating point failed at ss, 1.1 V and 27 C.
.nodeset v(pg)={vdd-0.26} v(m1d)={vdd-0.26} v(ngref)=0.23 v(out)=0.23 v(m1s)=0.03
.nodeset v(xea.tail)={vdd-0.13} v(xea.d1)=0.223
.nodeset v(xgates.m1s)=0.032 v(xgates.m2s1)=0.032 v(xgates.m2s2)=0.032 v(xgates.m2s3)=0.032 v(xgates.m2s4)=0.032
.nodeset v(xgates.k1)=0.054 v(xgates.k2)=0.028 v(xgates.k3)=0.012

.control
* hold OUT at the target and up to 10 mV to either side, in 1 mV steps
* Steps of 5 mV sent Newton to gmin stepping, whose points sat up to 14 uV off the smooth curve.
dc vshift -10m 10m 1m

* print the offset, INP - INN with OUT at the target
* Where the feedback cannot hold OUT there (an amplifier of the wrong sign), it stops at 20 mV, and
* that value is printed so that the row fails; the gain is then left unprinted.
let miss = abs(v(out)[10] - v(ngref)[10])
let offset_mv = v(x)[10]*1000
let ng_mv = v(ngref)[10]*1000
let d1_mv = v(xea.d1)[10]*1000
echo "ng_mv = $&ng_mv"
echo "d1_mv = $&d1_mv"
echo "offset_mv = $&offset_mv"
if miss gt 1m
  echo "ea: the feedback left OUT $&miss V from the NG target"
else
  * take the gain over OUT at the target +-5 mV, and refuse a curve whose halves disagree
  let gain_below = 5m/(v(x)[10] - v(x)[5])
  let gain_above = 5m/(v(x)[15] - v(x)[10])
  if gain_below/gain_above gt 1.25 or gain_above/gain_below gt 1.25
    echo "ea: gain $&gain_below below the target against $&gain_above above it"
    quit 1
  end
  let gain = 10m/(v(x)[15] - v(x)[5])
  let gain_db = 20*log10(gain)
  echo "gain = $&gain"
  echo "gain_db = $&gain_db"
end
.endc
.end
