* Caelith voltage reference

.subckt caelith VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0

* blocks: A of the core is the PG diode node
Xbmc VDD VSS PG NG PG B VREF caelith_bmc
Xea VDD VSS PG PG B NG caelith_ea
Xstack VDD VSS PG ITRIM VREF caelith_stack
Xtrim VDD VSS PG TRIM3 TRIM2 TRIM1 TRIM0 ITRIM caelith_trim
Xstartup VDD VSS NG PG B VREF caelith_startup

* VREF filter, 0.5 pF
XCF VREF VSS cap_cmim w=18u l=18u

.ends caelith
