.subckt comparator INP INN IBC CLKC PD COMP VDD VSS
xphases CLKC PD rst stb VDD VSS comp_phases
xcore INP INN IBC rst stb outp outn VDD VSS comp_core

* outn falls when inp is above inn, which sets comp
xlatch outn outp COMP compb VDD VSS sr_latch

* estimated wire loads from comp_phases to the drawn core;
* outp and outn are wired in the core's layout
cwrst rst VSS 5f
cwstb stb VSS 5f
.ends comparator
