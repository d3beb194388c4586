Real-number model
=================

The model is the controller that ships, ``rtl/sar_ctrl.sv``, around a real-number model of the
analog part, ``model/adc_analog.sv``, so that every model code goes through the same logic as the
transistors'. ``model/model_tb.sv`` clocks them at 22 MHz, releases power-down just after a rising
edge and feeds a coherent sine or a list of DC levels, with the controller's lp held at ``+lp=0``
or ``+lp=1`` (a run without it fails). It fails too when a code does not come one frame after the
one before: 11 cycles, or 44 with lp, where the first code, the wake frame's, always comes 11
cycles before the second. ``make model`` builds the three with Verilator into
``build/model/model``; a bench run only runs it. Icarus compiles the same sources
(the RTL bench uses it), but took 8 s for the 4096 samples of the sine record, against 0.07 s.

Equations
---------

Each side (P, N) has its own arms, parasitic, sampled input and leaked charge.

.. list-table::
   :header-rows: 1

   * - Element
     - Equation in the model
     - Parameter and the block simulation that gives it
   * - sampler
     - v_s = v_in(t_s) - tau_trk(v_in) dv_in/dt + n_kTC, n_kTC ~ N(0, kT/C_tot)
     - tau_trk against the input, from one side's bootstrap and cdac_half tracking a 20 V/us ramp
       through the bench's 100 ohm (lag of arm 9's bottom plate over the slope), used for both
       sides; C_tot below
   * - arrays
     - V_top = VCM + (sum over arms on VREF of C_i VREF - C_arr v_s) / C_tot,
       C_arr = all eleven arms with the dummy, C_tot = C_arr + C_par
     - every arm's capacitance of a P and an N cdac_half, and the top-plate parasitic (switches,
       comparator core, adc_core's wire estimate), from one .ac run with every bottom plate held
       by a source; VCM from vcm_gen's operating point
   * - reference
     - VREF = VREF_source - 200 ohm I_ref; V_top at the decision misses the trial's step by
       step exp(-t_set / tau_ref), t_set from the DAC update to the decision
     - tau_ref: arm 9 switched onto VREF through its PMOS and 200 ohm, top plate floating, time to
       63 % of the step; I_ref: reference current 15 to 20 ns after the switch, where the
       comparator decides
   * - leakage
     - Q += I_leak(V_top) T_trial after every decision; V_top -= Q / C_tot up to the end of the
       conversion
     - current leaving each top plate against its voltage, -0.4 to 1.0 V in 25 mV steps, every
       switch of the plate open and the comparator core in reset, at VCM from vcm_gen
   * - comparator
     - comp = (V_top,N - V_top,P + kick + v_os + n_c > 0), n_c ~ N(0, sigma_c),
       kick = kick_common + kick_array (x_P - x_N), x = share of the array's capacitance (arms 0
       to 9) on VREF in this trial
     - v_os: binary search of the input where the decision flips, as the comp_offset bench does
       it (9 steps over +-25 mV, to 0.1 mV, one decision each from power-up); sigma_c: .noise estimate of
       the core in its integration phase, as the comp bench makes it, at the corner's models
       without the sample's mismatch (see the design failure notes); kick: the comparator on two
       floating arrays at VCM, clocked once, P arms on VREF and N arms on VSS and the mirror;
       the mean change of V_top,N - V_top,P from the reset's fall to the strobe's rise, half their
       sum and half their difference

The reference current that counts is the one still flowing when the comparator decides. The
bench's VREF has no decoupling, so the charge of each step has settled long before the decision
(tau_ref is 0.6 to 1.2 ns against about 22 ns). The frame's average reference current (5.8 uA at
tt in the transistor run of tran) would give a 1.2 mV drop that is not there at any decision, and
it would widen the codes at +-0.9 V by about 0.55 LSB, the opposite of what the transistors show.
The settled current is 2 to 46 nA over the corners and samples run (its source was not traced), a
drop of at most 9 uV.

The bench
---------

``python3 -m reecap.model`` is the ``model`` command bench. It writes its decks in the run folder
from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and runs them in five groups side by side (the
offset search and noise; each kick deck; arrays and sampler; reference), prints every
parameter as ``parameter NAME: VALUE UNIT``, then runs the model four times with seeds drawn from
``SIGNOFF_SEED``:

- ``sndr_db``: 4096 samples of a sine at -0.5 dBFS with 2047 cycles (999.5 kHz), SNDR over every
  bin but DC (``reecap.spectrum``);
- ``dnl_lsb`` and ``inl_lsb``: largest magnitude of DNL and of end-point INL by code density
  (``reecap.density``) from 262144 samples of a sine 1 % over full scale with 31337 cycles, about
  160 hits a middle code; the bench fails under 100. The lowest and highest hit codes hold the
  sine's tails and have no DNL; a code beyond them is missing (DNL -1);
- ``dc_code_1`` to ``dc_code_8``: the codes of tran's eight inputs, each converted twice and the
  second code kept;
- ``sndr_lp_db``: a sine as for ``sndr_db`` (4096 samples, 2047 cycles, -0.5 dBFS) in the 500 kS/s
  range, lp high from the start: sample k is the sine at k times 2 us (249.9 kHz), though the
  first code comes 11 cycles before the second, since the model's sampler takes the input given
  for the sample's own instant. Its seed is 2^30 + 3 ``SIGNOFF_SEED`` + 1, apart from the other
  records' 3 ``SIGNOFF_SEED`` + 1 to 3 for any sample seed under 3e8.

The first three records and their seeds are those of the bench before the low-power range: with
``+lp=0`` the testbench gives the same codes, record for record.

It exits non-zero, and prints no figure, when a deck fails (ngspice error, missing or repeated
result, a value out of its physical range) or when the model's output is missing, short or garbled.
It writes ``model_sine.csv``, ``model_sine_lp.csv``, ``model_hist.csv``, ``model_dc.csv`` and
``model_params.csv`` in the run folder.

``reecap.model.block_parameters(work, header, netlist)`` and ``reecap.model.model_codes(parameters,
inputs, seed, work, conversions)`` serve the tran bench: the same block simulations at its corner,
then the model on its own inputs in its own schedule (the wake frame at -0.9 V, two conversions of
+0.9 V and of -0.642857 V after the two largest steps, one of each other level), the last
conversion of each level compared with the transistors'.

Results
-------

``signoff sim signoff/reecap.toml model --corner CORNER -j 3`` (five mismatch samples each) at
commit af2f2f4, schematic with the comparator core extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db
     - dnl_lsb
     - inl_lsb
     - sigma_c (estimate)
   * - tt
     - 60.21 to 60.38
     - 0.16 to 0.26
     - 0.17 to 0.25
     - 274 uV
   * - ss_cold
     - 60.68 to 60.88
     - 0.13 to 0.27
     - 0.12 to 0.22
     - 194 uV
   * - ss_hot
     - 59.85 to 60.09
     - 0.16 to 0.27
     - 0.23 to 0.31
     - 303 to 321 uV
   * - ff_hot
     - 59.22 to 59.41
     - 0.16 to 0.28
     - 0.49 to 0.59
     - 382 uV

``signoff sim signoff/reecap.toml model --corner tt`` (five samples) at commit 972f65b, with the
low-power record: sndr_db 60.22 to 60.40 dB, sndr_lp_db 60.21 to 60.41 dB, dnl_lsb 0.15 to 0.32,
inl_lsb 0.15 to 0.22; each run 25 to 27 s of block simulations and 3.0 to 3.7 s of model, the five
side by side (31 s wall).

One run took 29 to 50 s of block simulations and 3 to 6 s of model with three runs side by side
and other work on the machine. One run at a time (``--corner tt --samples 2 -j 1``, commit
eb5c988) took 34 and 38 s in all.

With the five groups and the offset search's later steps at 100 ps (commit 8c31a33), one run at a
time (``--corner tt --samples 3 -j 1``, beside one sine run) took 6.9 to 8.9 s of block simulations
and 3.2 to 3.6 s of model, 36.5 s for the three, against 11.2 to 15.0 s and 3.0 to 3.9 s, 51.8 s,
for the three groups of the commit before it run the same way; tt sample 1's parameters were the
same to every printed digit. In the clean-clone CI run at c980e80, against the one at 2c73929, 18
of the 20 corner-samples' parameters were the same to every digit; at ff_hot sample 1 and ss_hot
sample 4 v_os lay one search step (98 uV) nearer zero, which moved ff_hot sample 1's sndr_db from
59.415 to 59.329 dB and its dnl_lsb from 0.2807 to 0.3116 (code density's scatter with about 160
hits a code), now the worst dnl_lsb of the 20 in place of 0.2963.

The top-plate leakage at ff_hot is 13.6 nA at 0 V, 1.76 uA at -0.2 V and 15 uA at -0.3 V (the
NMOS stack's channel from VCM). Without noise, it moves the transition into code 972 by 0.17 LSB
and that into code 51 by -0.16 LSB, and those at +-0.95 V by 0.28 LSB, against the
model without its leakage table. It is the largest term of the INL at ff_hot: 0.39 LSB from the
histogram without mismatch, 0.08 LSB with the leakage table set to zero (same parameters
otherwise, seed 1).

The model takes the leakage at each trial's settled plate voltage, as the equations say, and so
counts only about half of it at the ends of the range. The tran deck cut to two conversions at
+0.9 V, run at ff_hot with the top plates saved, shows the P plate settling at +0.004 V in the MSB
trial but dipping to -0.205 V just after the sampling edge, below -0.1 V for 1.0 ns and below 0 V
for 3.2 ns. The leakage table over that waveform gives 1.22 fC a conversion (0.31 LSB at the
plate), the table at the settled voltages 0.64 fC (0.16 LSB). The dip is not in the equations; a
term for it would need a block simulation of the sampling edge with phase_gen, dac_driver,
bootstrap and cdac_half together.

Against the transistor codes of tran
------------------------------------

tran's transistor codes were 51 971 182 840 314 708 445 577 at every corner in the last
clean-clone CI. The model without mismatch at each corner (``block_parameters`` on the corner's
header and netlist, then ``model_codes`` with seed 1) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model codes
     - Largest difference
     - kick_array
   * - tt
     - 51 971 182 840 314 709 445 577
     - 1
     - -0.71 mV
   * - ss_cold
     - 50 972 182 840 314 709 445 577
     - 1
     - -0.30 mV
   * - ss_hot
     - 51 971 182 840 314 709 445 577
     - 1
     - -0.61 mV
   * - ff_hot
     - 51 971 182 840 314 709 445 577
     - 1
     - -0.60 mV

The code 709 against 708 is the model's noise: without noise (kT/C and comparator noise set to
zero) it gives 708 at every corner. At ff_hot the -0.9 V code is 50 without the leakage table.

The kick term came from a whole-converter transient at tt (the tran deck cut to two conversions,
both at +0.9 V, with the top plates saved, on the circuits of this branch). Before it, the model
gave 50 and 972 at -0.9 and +0.9 V, where the transistors give 51 and 971. In that transient the
top plates before each of the last seven decisions fit a DAC step of 0.9459 times the ideal and an
input of 0.899795 V (0.1 LSB low), within 12 uV, and the comparator decided low at trial 7 with
+0.365 mV across its inputs 0.3 ns before its clock edge, where its offset search puts the flip
at -0.07 mV. Within a nanosecond of each clock edge the plates' difference moved by -1.4 to
-2.0 mV and back: the integrating comparator kicks both plates, which float, and a plate whose
arms sit on VREF through the switches and the bench's 200 ohm, with no decoupling, follows the
kick more than one whose arms sit on VSS. The offset search drives its inputs through 100 ohm and
does not see it. The kick block simulation gives -0.71 mV at tt for the arrays fully apart, which
makes the comparator favour the side with fewer arms on VREF and pulls the codes at +-0.9 V in by
about 0.3 LSB, as the transistors show; it is a gain error, not a nonlinearity. The 0.1 LSB of
input is not in the equations.

The shortened offset search of the model bench (then 12 steps over +-25 mV, now 9, decision at 10 ns) and the
comp_offset bench's own (14 steps over +-50 mV, decision at 20 ns) gave 1.5686 and 1.5717 mV on
the same sample header (tt sample 4); comp_offset's decision at 15 ns with a 100 ps step gives
the same 1.5717 mV.

Planted fault
-------------

``tests/faults/arm9_half_units.patch`` builds arm 9 of cdac_half from cdac_unit256. On a patched
copy, ``signoff sim signoff/reecap.toml model --corner tt -j 2`` at commit b26268e gave sndr_db
15.30 to 15.34 dB, ``--corner ff_hot -j 3`` at commit 33d59ab gave 15.10 to 15.14 dB, and
``--corner ss_hot -j 3`` at commit 9d4c621 gave 15.23 to 15.26 dB, so the row sndr fails; the
configuration's ``[[fault]]`` entry aims it at ``spec:sndr``.
