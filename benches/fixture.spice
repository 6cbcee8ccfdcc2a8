* Caelith testbench fixture

* next stage on VREF: 1 pF and the gates of two PMOS
.subckt caelith_load VREF VDD VSS
XCL VREF VSS cap_cmim w=25.8u l=25.8u
XML1 VSS VREF VSS VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2 VSS VREF VSS VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends caelith_load

* trim pins from the code: each bit through 10 kohm, 1 ns edges in a transient, the code's level at the operating point
.subckt caelith_pins TRIM3 TRIM2 TRIM1 TRIM0 code=0 vdd=1.2
V3 S3 0 DC {vdd*(floor(code/8)-2*floor(code/16))} PULSE(0 {vdd*(floor(code/8)-2*floor(code/16))} 0 1n 1n 1 2)
V2 S2 0 DC {vdd*(floor(code/4)-2*floor(code/8))} PULSE(0 {vdd*(floor(code/4)-2*floor(code/8))} 0 1n 1n 1 2)
V1 S1 0 DC {vdd*(floor(code/2)-2*floor(code/4))} PULSE(0 {vdd*(floor(code/2)-2*floor(code/4))} 0 1n 1n 1 2)
V0 S0 0 DC {vdd*(code-2*floor(code/2))} PULSE(0 {vdd*(code-2*floor(code/2))} 0 1n 1n 1 2)
R3 S3 TRIM3 10k
R2 S2 TRIM2 10k
R1 S1 TRIM1 10k
R0 S0 TRIM0 10k
.ends caelith_pins

* trim pins for the DC and AC testbenches: the code's level at every time, because ngspice's
* transient operating point, its last fallback, takes a source's time-zero value
.subckt caelith_pins_dc TRIM3 TRIM2 TRIM1 TRIM0 code=0 vdd=1.2
V3 S3 0 DC {vdd*(floor(code/8)-2*floor(code/16))}
V2 S2 0 DC {vdd*(floor(code/4)-2*floor(code/8))}
V1 S1 0 DC {vdd*(floor(code/2)-2*floor(code/4))}
V0 S0 0 DC {vdd*(code-2*floor(code/2))}
R3 S3 TRIM3 10k
R2 S2 TRIM2 10k
R1 S1 TRIM1 10k
R0 S0 TRIM0 10k
.ends caelith_pins_dc
