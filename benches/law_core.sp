* Caelith core law testbench

.param code=8

* caelith with MR's gate on its own pin VG, and ammeters in the supply and PG pins of the core and the stack
* and in the start-up's A pin
.subckt caelith_core_probed VDD VSS VG VREF TRIM3 TRIM2 TRIM1 TRIM0
Xbmc VDDB VSS PGB NG PG B VG caelith_bmc
Vbmcvdd VDD VDDB 0
Vbmcpg PGB PG 0
Xea VDD VSS PG PG B NG caelith_ea
Xstack VDDS VSS PGS ITRIM VREF caelith_stack
Vstackvdd VDD VDDS 0
Vstackpg PGS PG 0
Xtrim VDD VSS PG TRIM3 TRIM2 TRIM1 TRIM0 ITRIM caelith_trim
Xstartup VDD VSS NG PGU B VREF caelith_startup
Vstartup PG PGU 0
XCF VREF VSS cap_cmim w=18u l=18u
Xwires VSS PG NG B ITRIM VREF caelith_wires
.ends caelith_core_probed

* supply through 10 ohm, trim pins, next stage on the stack's output, MR's gate from VG
* VVG starts at the sweep's first VG, where the operating point is walked to 0 C.
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vg vref trim3 trim2 trim1 trim0 caelith_core_probed
Xload vref vdd 0 caelith_load
Vvg vg 0 0.36

.control
* tighten the tolerances, and send a point where Newton fails to a 2 ms transient from the last state
* Gmin and source stepping are left out: they start from scratch, and the transient that followed them
* left the start-up's push string (S1 to S3) near NG instead of near VDD, a second DC state with IP
* 0.4 to 0.7% lower. The walks of the trim testbench sit in the first state at every corner.
* abstol=1e-14 stopped Newton on the branch current of VVG.
option itl2=500 reltol=1e-5 vntol=1e-6 gminsteps=0 srcsteps=0
optran 1 0 0 1u 2m 0

save v(vg) v(vref) v(xdut.pg) v(xdut.b) v(xdut.ng) i(vvg)
save i(v.xdut.vbmcvdd) i(v.xdut.vbmcpg) i(v.xdut.vstackvdd) i(v.xdut.vstackpg) i(v.xdut.vstartup)

* sweep VG inside, temperature outside
let vg_start = 0.36
let vg_stop = 0.51
let vg_step = 0.005
let temp_start = 0
let temp_stop = 70
let temp_step = 5
dc vvg $&vg_start $&vg_stop $&vg_step temp $&temp_start $&temp_stop $&temp_step

* label each point with its temperature
let vg_points = floor((vg_stop - vg_start)/vg_step + 0.5) + 1
let temps = temp_start + temp_step*floor(vector(length(v(vg)))/vg_points)

* IP from MP1 and MP2: supply current less the gate current out of their PG pin, per branch
let ip = (i(v.xdut.vbmcvdd) - i(v.xdut.vbmcpg))/2
* the same from the 23 feed units of the stack, ten to IP
let ip_feed = (i(v.xdut.vstackvdd) - i(v.xdut.vstackpg))/2.3
let pg_gate = i(v.xdut.vbmcpg) + i(v.xdut.vstackpg)
let balance = v(xdut.b) - v(xdut.pg)
let vg_gate = -i(vvg)
let startup_a = i(v.xdut.vstartup)

echo "law_core: $&vg_points VG points at each of the temperatures"
set wr_singlescale
set wr_vecnames
wrdata law_core.dat temps v(vg) ip ip_feed balance v(vref) v(xdut.pg) v(xdut.ng) pg_gate vg_gate startup_a
.endc
.end
