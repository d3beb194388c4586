# Review table

Each finding of the design review, the bench or test that answers it, and its state. The cases are
described in doc/design_review.rst; states name the run that set them.

| finding | answered by | state |
|---|---|---|
| R1 ground switches on while tracking | tran (row adc_codes) | STATE_R1 |
| R2 bridges at default logic levels | tran (own row bridge_levels) | STATE_R2 |
| R3 power-down entry out of order | stress (own row stress_headroom), power-down mid-track and mid-conversion | STATE_R3 |
| R4 top-plate switch leakage at 125 C | tran at ss_hot and ff_hot (row adc_codes) | STATE_R4 |
| R5 VCM settling at wake | wake (own row wake_vcm) | STATE_R5 |
| R6 input switch gate to bulk over the supply | stress (own row stress_headroom) | STATE_R6 |
| R7 DAC arms as single scaled plates | cdac_half built of unit instances; tran (row adc_codes); the model's DNL is pending | STATE_R7 |
| R8 comparator budgets without pre-gain | comp (row comp_tdec), comp_offset (row comp_offset) | STATE_R8 |
| top-plate switch slewing on large steps | tran (own row step_recovery) | STATE_S1 |
| model held to the transistor codes | a row of the model bench | pending: the model is not built |
| DOUT through power-down | RTL bench (own row rtl_bench) | STATE_S3 |
