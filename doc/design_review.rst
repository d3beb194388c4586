Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and the
kit's model files. A second round, after the first build, read the plan's section on the model, the
layout and the flow against the specification and the locked limits. A third round (R17 to R23) read
the plan's next steps: every device within the supply, the low-power range and the drawn arrays;
its findings on the drawn arrays are listed with the test that is to cover them, not yet built. Each case below held for the
design it was found on, except R16. A fourth round (R24 to R28) read the plan's step on device stress
against the low-power range and the drawn arrays; R27 is built with the low-power range, the others are
not yet built. The table gives the failing case, its severity, the fix taken
and the bench or test that covers it, and its state with the run that gave the figure. The B rows
were found while building and running the design, not by the review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Ground switches closed while tracking load the input through the boosted switch (about 0.4 mA
       from VINP, codes off by about 45 LSB).
     - serious
     - The DAC driver holds the reference and ground switches off while the hold signal is high;
       the dummies use the same driver with D low.
     - tran (rows adc_codes, adc_codes_tt)
     - met: adc_codes 0.5 LSB at every corner (clean-clone CI at fd2ad47)
   * - R2
     - Bridges at their default levels drive 1.0 V, leaving PMOS gates half on at 1.32 V.
     - serious
     - Output bridges drive the rails of VDD with 50 ps edges; input thresholds are 0.3 and 0.7 of VDD.
     - tran (own row bridge_levels)
     - met: bridged outputs within 2.2e-13 mV of their rails (clean-clone CI at fd2ad47)
   * - R3
     - Power-down entered out of order shorts the input or leaves the top plates floating below
       ground.
     - serious
     - phase_gen orders the entry: boosted gates low, then top-plate switches onto VCM, then the
       bottom plates to VSS.
     - stress (own row stress_headroom), power-down mid-track and mid-conversion
     - open: the entry is ordered, but stress_headroom misses (-55.3 mV at ss_cold (clean-clone CI at fd2ad47)) and is pending
   * - R4
     - The top-plate switch leaks during the MSB trial at 125 C when the top plate dips below VSS.
     - serious
     - The switch is sized for settling only, as a stack of two NMOS in series beside a PMOS.
     - tran at ss_hot and ff_hot (row adc_codes); the leakage bench
     - met: adc_codes 0.5 LSB at ss_hot and ff_hot (clean-clone CI at fd2ad47); leakage against V_top in the leakage bench (benches/top_leak.sp)
   * - R5
     - A divider of 10 uA cannot settle VCM during the first track after wake.
     - serious
     - vcm_gen adds a low-resistance leg while the controller holds WAKE high.
     - wake (own row wake_vcm)
     - met: wake_vcm at most 0.55 % (tt), vcm_release at most 0.50 % (clean-clone CI at fd2ad47)
   * - R6
     - The input switch sees VIN plus VDD from gate to bulk on every track.
     - serious
     - The bootstrap switches the input switches' bulk to VIN on track and to VSS otherwise.
     - stress (own row stress_headroom)
     - open: gate to bulk at most 26 mV over the supply, at power-down entered mid-track at ss_cold (stress, before the last driver change); stress_headroom pending
   * - R7
     - A DAC arm made as one scaled plate misses its ratio by the plate's edge term (DNL of 2.8 LSB).
     - serious
     - Arm i is 2^i unit capacitors, each its own instance.
     - tran (row adc_codes); model (row dnl_stretch)
     - met: adc_codes 0.5 LSB at every corner; the model's largest DNL 0.121 to 0.279 LSB over 4 corners and 5 samples each, INL at most 0.60 LSB (clean-clone CI at 4050fd5)
   * - R8
     - Without pre-gain the comparator misses its decision-time and offset budgets.
     - serious
     - Two phases: the NMOS latch is released first and the PMOS strobe about 1 ns later.
     - comp (row comp_tdec, both configurations), comp_offset (row comp_offset), on the extracted
       core
     - met on the extracted core: comp_tdec 3.92 ns at ss_cold, comp_offset sigma 1.30 mV at tt (clean-clone CI at fd2ad47); 1.17 mV at ss_cold and 1.55 mV at ff_hot (make offset-corners)
   * - R9
     - A full-scale step between samples lifts a top plate about 1 V above VCM, where one NMOS
       top-plate switch only slews, leaving about 4 LSB at the sampling edge at ss_cold; DC benches
       never show it.
     - serious
     - A PMOS top-plate switch beside a stack of two NMOS. tran alternates the sign of its eight
       inputs and converts each twice, so the first code after each step is compared with the DC
       code.
     - tran (own row step_recovery); stress prints the top-plate error at the sampling edge after
       its 1 V step
     - met: step_recovery 0 LSB at every corner (clean-clone CI at fd2ad47)
   * - R10
     - No row holds the model to the transistor codes, so codes bent by 1.9 LSB pass adc_codes while a
       model without that effect passes sndr.
     - serious
     - Locked row model_agreement: the model's codes against the transistor codes of the same eight
       inputs, at most 1 LSB at every corner, a missing code failing.
     - tran (row model_agreement)
     - met: model_err_lsb 1 at every corner (clean-clone CI at 4050fd5); the model codes equal the transistor codes but for one input that the model's noise moves by one code (709 against 708), and at ss_cold the end codes (50 and 972 against 51 and 971)
   * - R11
     - Whether DOUT survives power-down was left open, and PD is the controller's only reset.
     - moderate
     - PD clears DOUT and DRDY asynchronously. DOUT is valid from one DRDY pulse to the next while PD
       is low, so a user captures it before raising PD.
     - rtl (row rtl_bench)
     - met: rtl_bench 0 failures (clean-clone CI at fd2ad47)
   * - R12
     - A memoryless leakage term in the model misses the transistors' ff_hot codes: charge leaked in
       the first trials stays on the plate to the LSB decision (model 972 against transistors 970).
     - serious
     - The model keeps each side's leaked charge from trial to trial, to the end of the conversion.
     - model_agreement at ff_hot
     - met: the model keeps each side's leaked charge, its current from a table of the top plate's leakage against V_top from -0.4 to 1.0 V simulated at the corner; model_err_lsb 1 at ff_hot (clean-clone CI at 4050fd5), where the end code falls to 50 without the table. Not modelled: the plate's dip to -0.2 V in the first 3 ns after the sampling edge (about 0.16 LSB more leaked charge at ff_hot, +0.9 V); see the model's document
   * - R13
     - The SNDR budget leaves out top-plate leakage: the +-0.9 V codes move 1.4 LSB at ff_hot, and a
       sine near full scale drives the plate to about -0.03 V, where the error grows (about 53.7 dB
       in a coherent record with the budget's other terms).
     - serious
     - A leakage line in the budget, and the top-plate leakage lowered until the ff_hot +-0.9 V codes
       are within 0.3 LSB of tt's.
     - tran at ff_hot against tt (rows adc_codes, model_agreement); sndr at ff_hot
     - met: the ff_hot codes equal tt's at all eight inputs, after the ground switches were made to close later (dips below VSS cut from -0.33 to -0.22 V); sndr at ff_hot 59.21 to 59.41 dB over 5 samples, the worst of the four corners (clean-clone CI at 4050fd5)
   * - R14
     - CI passes 30 minutes once the model, its faults and the flow land (tran 32 to 34 minutes a
       corner, wake 18 to 19, with 8 cores busy).
     - serious
     - Hold logic shared once in phase_gen, a shorter wake bench, circuit faults aimed at short
       benches only.
     - the time that .ci/run prints
     - unmet: the clean-clone CI run at d92adbd took 37.1 minutes and 210.6 CPU-minutes (spec check 29.6 minutes, faults 4.6), and the one at c980e80 (the same benches) 36.5 minutes and 211.6 CPU-minutes (the spec check 28.8 minutes: tran 18.0 to 21.2 a corner, wake 10.9 to 12.2, stress 8.7 to 9.4, lp 8.9; the faults 5.2), over both 30 minutes and the ceiling of 180 CPU-minutes. Its benches equal those of d9ece0a but for the model's faster block decks, and the run at d9ece0a took 25.1 minutes and 134.9 CPU-minutes: the same decks ran 45 to 65 % slower with eight side by side on the day of c980e80 (wake at tt took 8.4 CPU-minutes beside one other run, 11.7 minutes in CI). CI's own runs took 26.0 and 31.8 minutes at the last two submissions. A budget that holds on a slow day needs fewer time points in tran, wake and stress, or fewer transistors in the converter (the 22 DAC drivers are 660 of its 973 MOSFETs). Earlier: clean-clone CI took 36 minutes at 4050fd5 and 35 at 8197e88 (equal figures), with the model, its fault and the flow: the spec check 24.8 minutes (tran 18.3 to 19.3 minutes a corner, the model's block simulations and runs about 1 minute of it; wake 12.1 to 12.7), the faults 9.8 minutes, nearly all of it the sndr fault's 20 model runs one after another (26 to 31 s each), and the comparator core's configuration, the tests and the datasheet the rest. tran's relative tolerance went from 1e-4 to 3e-4 (a third fewer time points, the same codes at every corner, power 67.77 against 67.84 uW) and the model's offset search from 12 to 9 steps; before that CI took 44 minutes at de7b6f5 and 59 at 85fb769. The machine's speed varied between runs: tran's unchanged deck took 21 minutes at tt in the run at fd2ad47 and 33 minutes alone at 10:00 the same day
   * - R15
     - A post cannot run the model's block simulations at the corner, since only a command bench gets
       the corner's header and netlist.
     - serious
     - tran becomes a command bench with the leaf cells in its cell list and writes the whole-ADC
       deck and the block decks itself.
     - model_agreement
     - met: tran runs as a command, writes its deck from the corner's header and the cells' netlist, and the model's block simulations from the same two files (clean-clone CI at 4050fd5)
   * - R16
     - Read kind models as taking no layout key for comp_core (wrong: the key is accepted, and a cell
       without a layout is simulated from its schematic).
     - none
     - comp_core has its layout key in the models configuration; the run folders' netlists show
       which comp_core each bench simulated.
     - comp, comp_offset run folders
     - closed: the run folders' cells.spice hold the comp_core extracted by Magic and no other comp_core
   * - R17
     - A 34-cycle track lets GATE sag below its floor at ff_hot: xdischarge, off with about 1.14 V
       across it, leaks about 16 nA, 48 mV off the boost capacitor over 33 more cycles against a
       gate_overdrive margin of 12 to 18 mV.
     - serious
     - The low-power frame keeps the one-cycle track and idles after the LSB, so the sampling edge
       is the one signed off.
     - stress (own row gate_overdrive, at the four corners of CI; the crossings by make crossings);
       wake (own rows lp_codes and mode_change, one low-power frame at every corner); lp (own row
       lp_codes_tt)
     - met: the low-power frame keeps the one-cycle track; gate_overdrive 22.7 mV at ff_hot and
       23.1 mV at ff_hot_low (signoff sim on the circuits of attempt 11 in the failure notes);
       lp_codes and mode_change 0 LSB at the four corners, lp_codes_tt 0 LSB (clean-clone CI at b900995)
   * - R18
     - A break-before-make of 0.3 ns at ss_hot undoes the late ground close that keeps the top
       plates over VSS at each bit step (R13); a faster close dipped ff_hot to -0.33 V and moved the
       -0.9 V code from 51 to 52.
     - serious
     - The late ground close stays; the arms' edges are to be ordered so that an arm leaves VREF only
       once the rising arms hold theirs. The stress bench prints each bit step's lowest top-plate
       level at every corner, ff_hot among them.
     - stress (the printed table of bit steps, figure top_low_v); tran at ff_hot (adc_codes,
       model_agreement)
     - open: the late ground close stays and the arms' edges are not yet ordered: holding a falling arm on VREF until the rising arms have risen lifted arm 8 to 1.40 V at tt (attempt 1 in the failure notes) and was undone; arm 8 floating at ss still sets stress_headroom (-45.6 mV at ss_cold). The stress bench prints each bit step's lowest top-plate level at every corner (top_low_v -0.277 V at ff_hot, -0.339 V at tt); tran with attempt 10's circuits gave tt's eight codes at ff_hot, model_err_lsb 1
   * - R19
     - The low-power budget does not close: with the bias on for 12 of 44 cycles and the divider as
       it is, 24.4 uW against a 25 uW row before any repair adds charge.
     - serious
     - A divider leg of about 2.5 uA in the low-power range, matched within 0.1 %, and the bias on
       one cycle before the first trial: about 17.8 uW.
     - lp (own row lp_power at tt, VDD and VREF printed apart); bias_vcm (own rows vcm_lp_ratio,
       vcm_lp_match and bias_restart, VCM's move at each change of range printed)
     - met: lp_power 18.77 uW at tt, 17.26 from VDD and 1.50 from VREF (clean-clone CI at b900995); the low-power
       divider runs alone in the low-power range and beside a divider of twice its current in the
       normal range, so that a change of range switches no divider's charge onto VCM (a leg
       switched in moved VCM 4 to 5 mV, failure notes): ratios within 0.03 % at the four corners
       and the four crossings, VCM's move 0.29 to 1.34 mV at a change (Runs outside CI)
   * - R20
     - CI cannot absorb a low-power bench at four corners: about 200 CPU-minutes today, about 250
       with it, 125 minutes on 2 cores against CI's 120-minute stop.
     - serious
     - The mode changes and one low-power frame ride in the wake bench; a two-frame lp bench at tt
       alone; .ci/run prints its CPU-minutes, and this step cuts CI to 150 CPU-minutes first.
     - the wall and CPU-minutes that .ci/run prints, on 8 cores and on one clean clone pinned to
       2 cores
     - met on 8 cores: with the low-power range and tran's ten-frame schedule (R27), clean-clone CI
       at b900995 took 25.3 minutes and 138.1 CPU-minutes, lp 5.2 minutes at tt alone and the wake
       bench's low-power frame 7.0 to 7.8 minutes a corner; the two runs before the schedule took
       36.3 minutes and 177.2 CPU-minutes, then 31.3 and 185.8 (Runs outside CI); a clean clone
       of 9f02d2e (documents only since b900995) pinned to 2 cores took 66.6 minutes and 128.3
       CPU-minutes, exit 0, the same verdicts
   * - R21
     - Drawing the arrays disarms the fault that moves the model: arm9_half_units.patch edits xarm9
       in cdac_half.sp, which no bench simulates once the arms run from the extracted array.
     - serious
     - That fault moves into the layout script, and a new circuit fault in a schematic leaf that the
       model reads takes its place.
     - signoff run with the drawn arrays, every planted fault caught
     - not yet built (the drawn arrays are the third step)
   * - R22
     - The LP pin passes two flops, so a change in a frame's last two cycles cannot reach the next
       frame; the d_cosim port loses bits above 31.
     - lesser
     - The first frame that starts three or more edges after a change runs in the new range; the RTL
       bench changes LP at every phase of a frame; bias_off goes into the result vector.
     - rtl (row rtl_bench), with LP
     - met: rtl_bench 0 failures over 3330 conversions, 1195 of them in the low-power range, with
       LP changed at every cycle of both frames in both directions, mid-cycle, 1 ns and 1 ps from a
       rising edge and at it, PD in a low-power frame's track, trials and idle, and LP and PD
       released together; the planted fault lp_mid_frame is caught with 67091 failures; bias_off is
       bit 0 of the 12-bit result vector, LP bit 0 of the input vector; flow setup slack 3.71 ns,
       hold slack 0.249 ns, 0 violations with lp and bias_off constrained (clean-clone CI at b900995)
   * - R23
     - Arm weights against a lone extracted unit read heavy, since the TOP plane couples to the
       exposed Metal5 around every unit; the kit's rules give a pitch of about 1.74 x 2.58 um.
     - lesser
     - Arm weights are compared against the array's mean unit (total / 1024).
     - cap_array (own row of the arm-weight error)
     - not yet built (the drawn arrays are the third step)
   * - R24
     - The lift of a plate held on VREF was budgeted with tt's time constant; at the slow corners
       R_ref C_arm is up to 1.2 ns, and the held plates rise 85 to 120 mV against 80 mV of room.
     - serious
     - The limit is the lift itself, at most 65 mV at every 1.08 V corner and crossing, with that
       corner's own time constant, for whichever order of the arms' edges is built.
     - stress (own row plate_headroom), not yet built
     - not yet built (the DAC's drive is the next step)
   * - R25
     - The first trial has about 10 ns at ss_hot_bcs; a slowed first rise or a later hold leaves
       the plates short at the decision, an error at mid-scale that tran, the model and sndr
       cannot show.
     - serious
     - The hold release stays fast; an own row shows the first trial settled from the plates'
       drive; the model gives the first trial only the time it has.
     - stress (own row msb_settle), not yet built
     - not yet built (the DAC's drive is the next step)
   * - R26
     - Power-down in the MSB trial of a full-scale conversion lets an arm on VREF float while the
       top plate climbs to VCM: about 1.45 V on its plate.
     - serious
     - Every arm stays on its switch until the top plates stand at VCM; the stress bench enters
       power-down in the MSB trial of a full-scale conversion of each sign.
     - stress (own rows plate_headroom and stress_headroom), not yet built
     - not yet built (the DAC's drive is the next step)
   * - R27
     - CI's budget does not close once the low-power range is in, and converting each of tran's
       levels once would leave step_recovery without a figure and change the frames that
       model_agreement compares.
     - serious
     - tran converts twice only after its two largest steps (+0.9 V after -0.9 V, -0.642857 V
       after +0.9 V) and once at the other six levels, the wake frame converting -0.9 V: 121 of
       187 cycles. The model converts the same schedule and gives the same conversion of each level
       (the last), and step_recovery sets the first code after each of the two steps against the
       second.
     - tran (rows adc_codes, model_agreement, power, own row step_recovery); the time .ci/run
       prints
     - met: tran converts ten frames at every corner with the same transistor codes as sixteen
       (51, 971, 182, 840, 314, 708, 445, 577), step_recovery 0 LSB, model_agreement 1 LSB, power
       71.54 uW at tt; tran 12.2 to 12.8 minutes a corner, CI 25.3 minutes and 138.1 CPU-minutes
       on 8 cores (clean-clone CI at b900995)
   * - R28
     - The stress bench clears b and raises bn at every track start, which the controller never
       does, so every arm flips before the hold rises.
     - lesser
     - The stress bench drives the DAC as the controller does.
     - stress, not yet built
     - not yet built (the DAC's drive is the next step)
   * - B1
     - Found in the stress bench: with VIN near VREF the boosted gate falls only with the well, so the
       input switches open 1.2 to 2.6 ns after the sampling edge while the ground switches close,
       and the input is pulled 70 to 110 mV down through its 100 ohm source.
     - moderate
     - The shared hold in phase_gen waits about 3 ns more (an rc), so every reference and ground
       switch closes after the input switches open; xfollow's source sits behind a transmission gate
       that opens when en falls, before xbottom_low pulls the well down, since that pull-down drew
       the input through xfollow; GATE and the well fall over 1 to 3 ns, so that the switches'
       channel charge moves the input little.
     - stress (own rows switch_gap and input_dip; gate_overdrive, since GATE's devices changed)
     - mended: switch_gap 2.2 to 5.1 ns and input_dip 1.3 to 3.9 mV at the four corners of CI, 1.8 to 4.2 ns and 1.5 to 4.7 mV at the four crossings; gate_overdrive 22.7 mV at ff_hot (signoff sim on the circuits of attempt 11)
   * - B2
     - Found in the stress bench: at each track start the cleared register puts the N arms on VREF
       for about 0.5 ns before TRKD opens them; they then float near VREF, 80 mV under VDD at ss.
     - moderate
     - None yet: the controller or phase_gen must hold the N arms' drive until TRKD rises.
     - stress (own row stress_headroom)
     - open: not mended; it sets part of stress_headroom
   * - B3
     - Found at a crossing: the comparator benches found no operating point at ss, -40 C and
       1.32 V, and in 6 of 78 offset samples at ss_cold and ff_hot; a failed search step steered
       the offset search.
     - serious for the benches
     - Both benches start from power-up and need no operating point; the offset is printed only
       when every search step simulated.
     - comp (own row comp_tdec_cold_high), comp_offset
     - mended: comp_tdec_cold_high 2.92 ns (clean-clone CI at fd2ad47); all 80 offset samples at ss_cold and ff_hot simulated every step
   * - B4
     - Found while writing the controller's SDC: sar_ctrl leaves SLEEP on the synchroniser's first
       stage (sync[0]), while pd_a uses the second; a PD release close to a clock edge can carry a
       metastable first stage into the state register and WAKE.
     - moderate
     - The two PD flip-flops are a reset synchroniser: PD clears them at once, and the second one's
       output resets every other register of sar_ctrl and alone releases them. SLEEP is left at the
       third rising edge after the release, and the first DRDY comes at the 18th (one cycle more);
       tran's input schedule moved one cycle.
     - rtl (row rtl_bench): PD released at ten times from half a cycle before to 2 ns after a rising
       edge, and at the edge's own time, taken at that edge and at the next, every pin checked at
       each edge up to the first DRDY (the controller before the fix fails 2797 checks); wake (row
       wake_time); flow (recovery and removal timed from the synchroniser)
     - mended: rtl_bench 0 with the new releases; wake_time 817.26 ns and wake_vcm 0.544 % at tt, tran's codes unchanged at tt; flow setup 3.73 ns, hold 0.238 ns, no violation (signoff sim at tt on b8c0112)
   * - B5
     - Found while fitting the model to tran's codes: the integrating comparator kicks the two
       floating top plates, and a plate whose arms sit on VREF (200 ohm, no decoupling) follows
       more than one on VSS, a difference of about 0.7 mV at tt that the offset search, driving its
       inputs through 100 ohm, cannot see. The model gave 50 and 972 where the transistors give 51
       and 971.
     - moderate (model)
     - A kick term in the model's comparator, in proportion to the difference of the two arrays'
       shares on VREF, from a block simulation of the comparator on two floating arrays.
     - tran (row model_agreement)
     - met: model_err_lsb 1 at every corner (clean-clone CI at 4050fd5)
   * - B6
     - Found while building the model: the plan's reference drop, 200 ohm times the frame's average
       reference current (5.8 uA at tt, 1.2 mV), is not there at any decision, since the bench's
       VREF has no decoupling and each step settles in 0.6 to 1.2 ns, long before the decision; it
       would widen the +-0.9 V codes by 0.55 LSB, the opposite of what the transistors show.
     - moderate (model)
     - The model drops VREF by the current still flowing when the comparator decides (2 to 46 nA,
       at most 9 uV), from a block simulation of the MSB arm's settling.
     - tran (row model_agreement)
     - met: model_err_lsb 1 at every corner (clean-clone CI at 4050fd5); a decoupled VREF on the user's chip would need the
       frame's average instead
   * - B7
     - Found on a moving input: whole-converter decks with tran's options stopped with "Timestep too
       small" at ss_cold, at the bootstrap's turn-off with an input near 1 V or in the comparator's
       regeneration. A step of up to 1 ns that reaches into such an event fails Newton's iteration,
       and ngspice retries it from the failed iterate for the kit's OSDI models, down to its
       smallest step. tran, wake and lp share the hazard on inputs they do not convert.
     - serious for the benches
     - The largest step is 200 ps in the sine benches and dc_high (stress steps 100 ps at most);
       no tolerance changed (Design failures, "Moving input stopped by Newton retries"). tran, wake
       and lp keep 1 ns: at 200 ps tran took 24 minutes a corner and wake 18 in a clean-clone CI run
       (1c0bb4a, stopped), over CI's budget.
     - sine and sine_second (``make sine``: four corners of CI, four crossings, a second sine at
       ss_cold); dc_high at ss_cold
     - open for tran, wake and lp, which convert their own inputs at 1 ns; mended on the sines:
       every one of the eight corners' sine runs converted all 24 codes, as did sine_second at
       ss_cold (make sine at e92a3a6; ss_cold_high in a run of its own at 7679ac6);
       dc_high at ss_cold converts its 60 cycles, and stops at 0.5715 us with a 1 ns largest step
   * - B8
     - Documents said leakage only in power-down, though IBIAS's current still flows, and a 0 mV
       stress floor that holds only for the stress bench's cases (R26 lies outside them).
     - moderate (documents)
     - README, datasheet and pending list say both.
     - test_datasheet
     - mended in the documents; R26 open
