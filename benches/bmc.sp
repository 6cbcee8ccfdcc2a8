* Caelith core current against the gate voltage of MR
.include circuits/caelith_ea.spice

.param vdd=1.2 vgate=0.43

* supply through 10 ohm, the core's own current through Vcore
Vsupply supply 0 DC {vdd}
Rsupply supply vdd 10
Vcore vdd vdd_core DC 0

* core and amplifier joined as in caelith, A on the PG diode node
Xbmc vdd_core 0 pg ng pg b vg caelith_bmc
Xea vdd 0 pg pg b ng caelith_ea

* MR's gate from a source through the stack's output impedance
Vgate gate_source 0 DC {vgate}
Rgate gate_source vg 3meg

.nodeset v(ng)=0.23 v(pg)={vdd-0.26} v(b)={vdd-0.26} v(xbmc.s2)=0.049 v(xbmc.gb)={vdd-0.56}
.nodeset v(xbmc.m1s)=0.032 v(xbmc.k1)=0.054 v(xbmc.k2)=0.028 v(xbmc.k3)=0.012
.nodeset v(xbmc.r1)=0.041 v(xbmc.r2)=0.034 v(xbmc.r3)=0.026 v(xbmc.r4)=0.019 v(xbmc.r5)=0.013 v(xbmc.r6)=0.0062

.control
* walk the operating point from 27 C to the corner's temperature in 1 C steps
* At ss and 0 C Newton fails from the fixed seed and ngspice's transient fallback settles far
* from the operating point (B 0.2 V above or 0.9 V below A). The walk's last point is the
* corner's operating point.
let walk_temp = $temp
if walk_temp < 27
  dc temp 27 $temp -1
else
  dc temp 26 $temp 1
end
let last = length(v(ng))-1
let ip_na = i(vcore)[last]*1e9/2
let vref_gate_mv = v(vg)[last]*1000
let b_minus_a_mv = (v(b)[last]-v(pg)[last])*1000
echo "ip_na = $&ip_na"
echo "vref_gate_mv = $&vref_gate_mv"
echo "b_minus_a_mv = $&b_minus_a_mv"
.endc
.end
