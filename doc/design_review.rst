Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and the
kit's model files. A second reading of the plan added three cases. Each case below held for the plan;
the table gives its severity, the fix taken and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Ground switches closed while tracking load the input through the boosted switch (about 0.4 mA
       from VINP, codes off by about 45 LSB).
     - serious
     - The DAC driver holds the reference and ground switches off while TRKD is high; the dummies use
       the same driver with D low.
     - tran (row adc_codes)
   * - Bridges at their default levels drive 1.0 V, leaving PMOS gates half on at 1.32 V.
     - serious
     - Output bridges drive the rails of VDD with 50 ps edges; input thresholds are 0.3 and 0.7 of VDD.
     - tran (own row bridge_levels)
   * - Power-down entered out of order shorts the input or leaves the top plates floating below
       ground.
     - serious
     - phase_gen orders the entry: boosted gates low, then top-plate switches onto VCM, then the
       bottom plates to VSS.
     - stress (own row stress_headroom)
   * - The top-plate switch leaks during the MSB trial at 125 C when the top plate dips below VSS.
     - serious
     - The switch is sized for settling only, and is a stack of two NMOS in series, which leaks
       far less than one device of the same drive.
     - tran at ss_hot and ff_hot (row adc_codes)
   * - A divider of 10 uA cannot settle VCM during the first track after wake.
     - serious
     - vcm_gen adds a low-resistance leg while the controller holds WAKE high.
     - wake (own row wake_vcm)
   * - The input switch sees VIN plus VDD from gate to bulk on every track.
     - serious
     - The bootstrap switches the input switches' bulk to VIN on track and to VSS otherwise.
     - stress (own row stress_headroom)
   * - A DAC arm made as one scaled plate misses its ratio by the plate's edge term (DNL of 2.8 LSB).
     - serious
     - Arm i is 2^i unit capacitors, each its own instance.
     - tran (row adc_codes); the model's DNL once the model exists
   * - Without pre-gain the comparator misses its decision-time and offset budgets.
     - serious
     - Two phases: the NMOS latch is released first and the PMOS strobe about 1 ns later.
     - comp (row comp_tdec), comp_offset (row comp_offset)
   * - A large input step between samples (a rail change, or a sine near Nyquist) drives the top plate
       above VDD and the top-plate switch slews, while benches with DC inputs never show it.
     - serious
     - A PMOS top-plate switch in parallel pulls a top plate that stands above VCM, and the NMOS
       top-plate switch is a stack of two 8 um devices, which settles like one 4 um device and
       leaks less at 125 C. tran alternates the sign of its eight inputs and converts each
       twice, so the first code after each step is compared with the DC code at every corner.
     - tran (own row step_recovery); stress prints the top-plate error at the sampling edge after
       its 1 V step
   * - No row holds the model to the transistor codes, so a bent transfer curve passes both
       adc_codes and the model's SNDR.
     - serious
     - A row comparing the model's codes with the transistor codes of the same eight inputs, at most
       1 LSB, missing codes failing, comes with the model.
     - pending until the model exists
   * - Whether DOUT survives power-down was left open, and PD is the controller's only reset.
     - moderate
     - PD clears DOUT and DRDY asynchronously. DOUT is valid from one DRDY pulse to the next while PD
       is low, so a user captures it before raising PD.
     - RTL bench (own row rtl_bench)
