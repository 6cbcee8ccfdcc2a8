* Caelith start-up release and idle current

.param vdd=1.2 ip=36n vref_idle=0.38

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
* Bng drives the copy's gate until its drain sits at PG, bounded as in benches/ea.sp.
Ing vdd m1d DC {ip}
XM1_1 m1d ngref m1s 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_2 m1s ngref 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Bng ngref 0 V = 0.5 + 0.5*tanh(1000*(v(m1d) - v(pg)))

* hold A, B and NG from buffers, each pin and VDD through an ammeter
Ea abuf 0 pg 0 1
Va abuf a 0
Eng ngbuf 0 ngref 0 1
Vng ng ngbuf 0
Vdut vdd vdd_dut 0

* VREF at its lowest level in operation for the idle point, a 60 mV/ms ramp from 0 V in the transient
Vref vref 0 DC {vref_idle} PWL(0 0 50u 0 10.05m 0.6)

Xdut vdd_dut 0 ng a a vref caelith_startup

* start with the latch set, as the capacitor on D holds it through the supply ramp
* The idle point has one solution, so these guesses steer only the transient's operating point.
.nodeset v(xdut.d)=0.2 v(xdut.y)={vdd}

* Integrate with Gear. With the trapezoidal rule the M1 copy's loop rang and the time step
* collapsed 150 to 184 us into the transient at every corner.
.option method=gear

.control
* idle currents once released, positive from VDD and A into the block and from it into NG
op
if v(xdut.d) lt v(vdd)/2
  echo "startblock: the latch is still set with VREF at the idle level"
  quit 1
end
let idle_vdd_pa = i(vdut)*1e12
let idle_a_pa = i(va)*1e12
let idle_ng_pa = i(vng)*1e12
let idle_pa = abs(idle_vdd_pa) + abs(idle_a_pa)
echo "idle_vdd_pa = $&idle_vdd_pa"
echo "idle_a_pa = $&idle_a_pa"
echo "idle_ng_pa = $&idle_ng_pa"
echo "idle_pa = $&idle_pa"

* ramp VREF with the latch set
* ngspice starts a transient from a source's DC value where one is given, so VREF's is cleared.
alter vref dc = 0
tran 1u 10.05m

* read the push while VREF is at 0 V, then the VREF at which it falls under 1 nA
meas tran push find i(vng) at=40u
meas tran release find v(vref) when i(vng)=1n fall=1
let push_na = push*1e9
let release_mv = release*1000
echo "push_na = $&push_na"
echo "release_mv = $&release_mv"
.endc
.end
