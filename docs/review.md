# Review table

Each finding of the design review, the bench or test that answers it, and its state. The cases are
described in doc/design_review.rst. The figures come from the runs named in the results section of
the README.

| finding | answered by | state |
|---|---|---|
| R1 ground switches on while tracking | tran (row adc_codes) | met: adc_codes at most 1.375 LSB over the four corners (tran) |
| R2 bridges at default logic levels | tran (own row bridge_levels) | met: bridged outputs within 0.0 mV of their rails at the four corners (tran) |
| R3 power-down entry out of order | stress (own row stress_headroom), power-down mid-track and mid-conversion | open: power-down entry is ordered, but stress_headroom is unmet (-93.2 mV at ff_hot, from logic nodes of the bootstrap) and pending |
| R4 top-plate switch leakage at 125 C | tran at ss_hot and ff_hot (row adc_codes) | met: adc_codes 0.5 LSB at ss_hot and 1.375 LSB at ff_hot (tran); a single 4 um switch gave 2.375 LSB at ff_hot |
| R5 VCM settling at wake | wake (own row wake_vcm) | met: VCM within 0.48 % of its settled value at the first sampling edge, worst at tt (wake) |
| R6 input switch gate to bulk over the supply | stress (own row stress_headroom) | open: gate to bulk of the input switches 20 mV over the supply at ss_cold and under it at the other corners (stress); row stress_headroom pending |
| R7 DAC arms as single scaled plates | cdac_half built of unit instances; tran (row adc_codes); the model's DNL is pending | arms built of unit instances; adc_codes met at the four corners; the model's DNL is pending with the model |
| R8 comparator budgets without pre-gain | comp (row comp_tdec), comp_offset (row comp_offset) | met on the schematic: comp_tdec 3.92 ns at ss_cold, comp_offset sigma 1.09 mV at tt; the extracted core is pending |
| top-plate switch slewing on large steps | tran (own row step_recovery) | met: step_recovery 0 LSB at the four corners (tran); a 2 um switch gave 2 LSB at ss_cold |
| model held to the transistor codes | a row of the model bench | pending: the model is not built |
| DOUT through power-down | RTL bench (own row rtl_bench) | met: PD clears DOUT and DRDY, checked by rtl_bench with 0 failures; the contract is in the README's pins section |
