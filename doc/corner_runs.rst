Runs outside CI
===============

These runs are too long or too many for CI, or sweep corners that CI does not sign off. Each was
run once, with the command given, and its results, failures too, stand here.

Corner crossings
----------------

The four corners that CI signs off pair slow MOS with the low supply and fast MOS with the high
supply, and the passives with the MOS. The specification's ranges (1.08 to 1.32 V, -40 to 125 C)
also allow the crossings of these, and each block's shortest bench was run once at four of them,
outside CI. The crossings are corners of their own in ``sweeps/crossings.toml``, which includes the
project's configuration and so judges every row that the benches print, and ``make crossings``
runs them:

.. code-block:: sh

   signoff sim sweeps/crossings.toml comp bias_vcm stress \
       --corner ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs -j 2 --out build/crossings

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - rppd, cap_cmim
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

VREF is 1.0 V at every corner. The benches are the comparator's decision-time bench (comp), the bias
cell and common-mode reference (bias_vcm) and the sampling network's stress bench (stress).

Results
~~~~~~~

Figures from the schematic, with the comparator core extracted from its layout, from ``make
crossings`` on the circuits of commit 3bef127 for the comparator, bias cell and VCM rows (their
circuits are those of f026c0c), and ``signoff sim sweeps/crossings.toml stress --corner
ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs -j 4`` on the circuits of the commit that adds this
text for the stress rows. The rows are those of the project's configuration; the stress bench's
figures without a row are given as well. ``make crossings`` ends with an error, because
stress_headroom misses at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - comp.tdec_ns (comp_tdec, at most 5)
     - 2.92
     - 2.49
     - 3.43
     - 2.56
   * - comp.i_static_ua
     - 31.3
     - 31.6
     - 29.6
     - 33.4
   * - bias_vcm.ibc_err_pct (bias_current, -15 to 15)
     - 5.74
     - 5.42
     - 0.58
     - 11.65
   * - bias_vcm.ibc_up_ns (bias_up, at most 100)
     - 0.13
     - 0.12
     - 0.17
     - 0.11
   * - bias_vcm.vcm_err_pct (vcm_ratio, -1 to 1)
     - 0.22
     - -0.14
     - -0.23
     - 0.38
   * - bias_vcm.vcm_wake_err_pct (vcm_release, at most 1)
     - 0.17
     - 0.41
     - 0.31
     - 0.21
   * - bias_vcm.i_pd_vcm_na (vcm_pd_current, at most 100)
     - 0.02
     - 51.9
     - 3.93
     - 0.23
   * - stress.headroom_mv (stress_headroom, at least 0)
     - -33.7
     - -44.7
     - -44.0
     - -33.8
   * - device that sets the headroom
     - xbn.xx_up, drain to source (X 34 mV under VSS)
     - xcn.xin8, source to bulk (arm 8 at 1.123 V)
     - xcn.xin8, source to bulk (arm 8 at 1.123 V)
     - xbp.xx_up, drain to source (X 34 mV under VSS)
   * - stress.switch_gap_ns (switch_gap, at least 0.2)
     - 2.62
     - 2.59
     - 4.24
     - 1.77
   * - stress.input_dip_mv (input_dip, at most 5)
     - 3.74
     - 2.31
     - 1.47
     - 4.67
   * - stress.gate_overdrive_v (gate_overdrive, at least 0)
     - 0.083
     - 0.023
     - 0.046
     - 0.067
   * - stress.lead_ns (input gate falling after the top plates open)
     - 5.88
     - 5.47
     - 8.93
     - 4.12
   * - stress.top_settle_mv
     - 0.84
     - 2.86
     - 2.38
     - 0.04
   * - stress.top_low_v (lowest top plate in any bit step)
     - -0.405
     - -0.234
     - -0.273
     - -0.349

The row comp_tdec_cold_high sets VDD to 1.32 V, so the crossings run it at 1.32 V at each of
their corners as well (2.92, 2.19, 2.62 and 2.56 ns).

What failed
~~~~~~~~~~~

A first run, at commit 090f456 (before the comparator core was drawn and before the hold logic
moved into phase_gen), found no value for the comparator at ss_cold_high: its operating point
failed (gmin and source stepping both failed, with a wild iterate reported in the rppd of
comp_phases) and the transient stopped. The deck printed zeros for tdec_ns and tint_ns, and signoff
reported the run as void and the row as not measured. The bench now starts from power-up and
needs no operating point, and that case is kept as the own row comp_tdec_cold_high (ss_cold with
VDD at 1.32 V), which CI runs.

stress_headroom misses at every crossing, as it does at the four corners of CI, for the causes given
in the design failure notes: at the low-supply crossings the bottom plate of arm 8 on the N side
rises over VDD above its well on VSS while it floats between its switches, and at the high-supply
ones X, the gate of the bootstrap's discharge devices, is kicked 34 mV under VSS at turn-off while
its weak pull-up lets it rise. switch_gap, input_dip and gate_overdrive hold at every crossing;
gate_overdrive is 23 mV at ff_hot_low against 12 mV before the bootstrap's changes. The top plate's
distance from VCM 0.2 ns before the sampling edge's midpoint (top_settle) reads up to 2.9 mV, as
the sampling edge now falls over about 0.5 ns and has begun to open the top-plate switches there. At commit f026c0c
stress_headroom was -62.7, -44.8, -43.4 and -55.5 mV, and the switch gap and input dip were not
measured (the gates overlapped by 1 to 2.6 ns, with dips of 70 to 110 mV).

Every row of the bias cell and VCM holds at the crossings. At the corners of CI, vcm_release first
missed at ss_cold (1.11 %) and ss_hot (1.07 %), where the divider's header drop put the settled VCM
0.7 to 0.8 % under VDD/3 (0.54 to 0.98 % low at the crossings). The bottom resistor of each leg is
now 1.1 % longer: the settled error is within 0.4 % and the error at release within 0.5 % at the
four corners of CI and the four crossings.

Bias cell and VCM with the low-power divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias_vcm bench of commit 37a2892 (bias_cell's OFF port, vcm_gen's low-power divider) was run at
the four corners of CI (``signoff sim signoff/reecap.toml bias_vcm --corner tt,ss_cold,ss_hot,ff_hot
-j 2``) and at the crossings (``signoff sim sweeps/crossings.toml bias_vcm --corner
ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs -j 2``). Every row holds at all eight. The low-power
divider's output resistance and its time constant with the 4.8 pF decoupling are printed without a
row; they set how fast VCM recovers between tracks in the low-power range.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - ibc_restart_ns (bias_restart, at most 45.45 ns)
     - 9.77
     - 11.64
     - 12.07
     - 10.88
     - 8.88
     - 11.02
     - 11.80
     - 8.27
   * - ibc_up_ns (bias_up, at most 100 ns)
     - 10.10
     - 11.77
     - 12.12
     - 10.81
     - 9.64
     - 11.66
     - 12.35
     - 9.15
   * - vcm_lp_err_pct (vcm_lp_ratio, -1 to 1 %)
     - 0.128
     - 0.036
     - -0.012
     - 0.232
     - 0.214
     - 0.108
     - -0.198
     - 0.371
   * - vcm_lp_match_pct (vcm_lp_match, at most 0.1 %)
     - 0.0005
     - 0.0015
     - 0.0295
     - 0.0085
     - 0.0002
     - 0.0062
     - 0.0254
     - 0.0004
   * - i_pd_vcm_na (vcm_pd_current, at most 100 nA)
     - 0.231
     - 0.0125
     - 5.10
     - 62.92
     - 0.028
     - 58.10
     - 5.10
     - 0.296
   * - i_vcm_lp_ua (no row)
     - 2.472
     - 2.038
     - 1.994
     - 3.353
     - 2.496
     - 2.758
     - 2.428
     - 2.502
   * - vcm_lp_tau_ns (no row)
     - 528
     - 630
     - 649
     - 437
     - 629
     - 438
     - 439
     - 628
   * - vcm_lp_kick_mv, VCM's move as LP rises (no row)
     - 0.47
     - 0.29
     - 0.34
     - 0.75
     - 0.44
     - 0.54
     - 0.41
     - 0.55
   * - vcm_main_kick_mv, VCM's move as LP falls (no row)
     - 0.96
     - 0.91
     - 0.98
     - 0.95
     - 0.87
     - 0.97
     - 1.34
     - 0.66

bias_up now reads the last exit from the 5 % band; the first crossing of 95 %, which the bench took
before, caught a spike 0.1 to 0.2 ns after the release and gave 0.13 to 0.17 ns (design failure
notes). At ff_hot, i_vcm_lp_ua includes about 0.34 µA of holder and leakage current. The power-down
current of vcm_gen with LP high is not a bench figure, since the state does not settle in a short
power-down at cold; operating points in a deck outside the project gave at most 61 nA at ff_hot and
0.21 nA at tt.

Comparator offset at the slow-cold and fast-hot corners
-------------------------------------------------------

The offset row holds 40 fixed-seed samples at tt. The same 40 samples were run once at ss_cold and
ff_hot on the extracted core, with ``make offset-corners`` (``signoff sim signoff/reecap.toml
comp_offset --corner ss_cold,ff_hot --samples 40 -j 2``, commit bb83666). Every sample simulated
the extracted comp_core and printed its offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma
     - Mean
     - Lowest
     - Highest
   * - tt (the row's own run, for comparison)
     - 1.30 mV
     -
     - -4.28 mV
     - 2.42 mV
   * - ss_cold
     - 1.17 mV
     - 0.02 mV
     - -3.85 mV
     - 2.28 mV
   * - ff_hot
     - 1.55 mV
     - 0.17 mV
     - -4.75 mV
     - 2.80 mV

Both sigmas are under the 3.5 mV that the plan allots, so neither is a design finding. The tt line
is ``signoff sim signoff/reecap.toml comp_offset --corner tt -j 2`` at the same commit.

Whole converter on a near-Nyquist sine
--------------------------------------

tran converts eight DC levels. The sine bench converts a moving input, a coherent sine of 11
periods in 24 conversions (about 917 kHz at 2 MS/s) at -0.5 dBFS, through tran's deck writer and
with tran's tolerances and edges (reltol 3e-4, xtrtol 7, 50 ps) and, since e92a3a6, a largest
step of 200 ps where tran keeps 1 ns (Design failures, "Moving input stopped by Newton retries":
tran at 200 ps took twice its CI time). sine_second converts 5 periods in 24 conversions (about 417 kHz) at -6 dBFS. Either fails
when ngspice stops early or converts fewer than 24 codes, and prints its record's SINAD
(sndr_short_db) beside that of an ideal quantiser on the same samples (sndr_ideal_db): the source's
differential value at each code's sampling edge, TRK's fall, quantised to floor(512 Vdiff/VREF +
512). A record of 24 codes leaves only a few bins of noise, so both figures are rough.

Sine runs at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~

``make sine SINE_JOBS=9`` at commit e92a3a6, nine runs side by side on the 8 cores (one ngspice
thread each), with dc_high twice and sine_tight at ss_cold beside them for part of the time:

.. code-block:: sh

   signoff sim sweeps/crossings.toml sine \
       --corner tt,ss_cold,ss_hot,ff_hot,ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs -j 8 --out build/sine
   signoff sim sweeps/crossings.toml sine_second --corner ss_cold --out build/sine_second

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Codes
     - sndr_short_db
     - Ideal quantiser
     - Time points
     - ngspice CPU time
   * - sine
     - tt
     - 24 of 24
     - 62.11
     - 63.36
     - 95628
     - 47.2 min
   * - sine
     - ss_cold
     - 24 of 24
     - 62.00
     - 63.36
     - 93132
     - 46.0 min
   * - sine
     - ss_hot
     - 24 of 24
     - 60.96
     - 63.36
     - 91221
     - 44.9 min
   * - sine
     - ff_hot
     - 24 of 24
     - 61.15
     - 63.36
     - 95849
     - 48.9 min
   * - sine
     - ss_cold_high
     - 24 of 24
     - 59.74
     - 63.36
     - 98256
     - 45.2 min
   * - sine
     - ff_hot_low
     - 24 of 24
     - 60.00
     - 63.36
     - 92021
     - 45.5 min
   * - sine
     - ss_hot_bcs
     - 24 of 24
     - 60.28
     - 63.36
     - 91425
     - 44.4 min
   * - sine
     - ff_cold_wcs
     - 24 of 24
     - 60.11
     - 63.36
     - 97905
     - 49.1 min
   * - sine_second
     - ss_cold
     - 24 of 24
     - 56.92
     - 57.34
     - 93032
     - 46.0 min

The ss_cold_high row is from a later run. In ``make sine`` that run did not end: signoff stopped it
at the bench's time-out, then 60 minutes, with nine runs on the 8 cores, and its log held no stop;
the time-out is now 120 minutes. A second run alone was stopped unfinished after 32 CPU-minutes to
leave the cores to a clean-clone CI run. The row is the third run, at commit 7679ac6 (the circuits,
benches and sine bench of e92a3a6 but for comments, and 1 ns again in tran, wake and lp), with
``signoff sim sweeps/crossings.toml sine --corner ss_cold_high --out build/runs/sine_sch``, beside
two wake runs and model runs for part of its 46 minutes.

The ideal quantiser's figure is the same at every corner: the source and the sampling edges are the
same to well under a code. The records sit 1.2 to 3.6 dB under it, the 417 kHz record 0.4 dB; a
record of 24 codes is too short to tell distortion from noise, which the model's 4096-sample
records and the sndr rows do. At 1 ns largest step, on d9ece0a, the sine bench itself (11 in 24 at
-0.5 dBFS) also ran through at tt, ss_cold, ss_hot and ff_hot (52498, 52019, 49768 and 52893 time
points), while variants of it stopped at ss_cold (Design failures, "Moving input stopped by Newton
retries"); the same 24-sample record at ss_cold took 32.0 to 33.5 CPU-minutes at 1 ns, in runs side
by side with others, against 46.0 at 200 ps.

Earlier sine runs
~~~~~~~~~~~~~~~~~

Before e92a3a6 ``make sine`` ran the sine bench and sine_tight, the same deck with reltol set to the
configuration's 1e-4, at ``CORNER`` and compared their codes (``python -m reecap.sine compare``).
The runs below were made one bench at a time (``signoff sim sweeps/crossings.toml sine --corner
tt -j 1``, and likewise for sine_tight and for ss_cold), with other work on the machine beside them.
The 50 ps rows are the bench at commit 071f71e. The 100 ps rows are the deck as first written, with
100 ps clock and PD edges, on the same circuits. ``make sine`` itself was not run.

.. list-table::
   :header-rows: 1

   * - Edges
     - reltol
     - Corner
     - ngspice CPU time
     - Time points
     - Shortest step after 1 ns
     - Codes
   * - 100 ps
     - 3e-4
     - tt
     - 22.3 min
     - 49851
     - 0.78 fs
     - the record below
   * - 100 ps
     - 1e-4
     - tt
     - 34.7 min
     - 73088
     - 2.1 fs
     - the same
   * - 50 ps
     - 3e-4
     - tt
     - 25.1 min
     - 51100
     - 0.15 ps
     - the same
   * - 50 ps
     - 1e-4
     - tt
     - 35.1 min
     - 73446
     - 16 fs
     - the same
   * - 50 ps
     - 3e-4
     - ss_cold
     - 26.6 min
     - 50471
     - 0.29 ps
     - 22 of 24 differ, by 1 to 4 LSB

Every run went to its end and converted 24 codes. The record at tt is 755, 167, 931, 44, 994, 46,
928, 172, 750, 389, 508, 639, 267, 855, 91, 978, 28, 977, 95, 850, 272, 633, 514 and 383, with a
rough sndr_short_db of 62.1 dB (62.0 dB at ss_cold). Taken from the runs' raw files outside the
bench, each record lies within 1 LSB of the SAR code of the source's sine at a fixed time from
trk's fall, that time fitted over the record: 0.9 to 1.7 ns before the fall at tt, and 2.3 to
3.1 ns before it at ss_cold, where the input lags further behind the source. That lag gives the
ss_cold record its differences from tt's, which alternate in sign as a near-Nyquist sine does.

The deck's own tolerance gives the same codes as 1e-4 at tt with either edge, for 29 % less CPU
time with 50 ps edges (25.1 against 35.1 minutes) and 36 % less with 100 ps edges. The 50 ps edges
cost 2.8 CPU-minutes at 3e-4. With 100 ps edges, every step under 0.1 ps after the first nanosecond
came at the end of a rising clock edge (4 episodes at 3e-4, 11 at 1e-4), and d_cosim warned "XSPICE
time is behind vtime" 20 and 12 times. With 50 ps edges neither happens: no step falls under 0.1 ps
at 3e-4, and at 1e-4 two episodes (16 and 28 fs) came 56 and 59 ps into a rising edge, where the
controller's outputs change, after the edge's end. The design failure notes give the cause. Running
tran at 1e-4 in place of its 3e-4 would cost 9 to 11 CPU-minutes a corner, about 40 over CI's four
corners, from the bench times below (18.3 to 19.3 minutes a corner at 3e-4, 27.5 to 29.5 at 1e-4).

Bench times
-----------

Times of one run a corner, from the run folders' files, with every corner of a bench run side by
side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Clean-clone CI before the hold moved
     - This design's before run (9 to 11 runs on 8 cores)
     - Clean-clone CI at fd2ad47, and at e2eff00
     - Clean-clone CI with the model at 4050fd5; at de7b6f5 and 85fb769
   * - tran
     - 32 to 34 min
     - 49.3 to 51.4 min
     - 19.6 (ss_hot), 20.2 (ff_hot), 21.2 (tt), 22.4 min (ss_cold); 26.2 to 28.3 min
     - 18.3 (ss_hot), 18.4 (tt), 18.8 (ff_hot), 19.3 min (ss_cold) at a relative tolerance of 3e-4, the model's part about 1 min of each; 27.5 to 29.5 and 38.2 to 41.0 min at 1e-4
   * - wake
     - 18 to 19 min
     - 26.2 min (tt)
     - 9.2 to 10.0 min; 11.9 to 12.8 min
     - 12.1 to 12.7 min; 12.9 to 13.9 and 17.1 to 18.2 min
   * - stress
     - 8 min
     -
     - 4.5 to 4.8 min; 5.9 to 6.5 min
     - 5.6 to 6.3 min; 5.6 to 6.0 and 8.2 to 8.7 min
   * - whole CI
     - 30 to 36 min
     -
     - 25 min; 32 min
     - 36 min; 44 and 59 min

The before run is ``signoff sim signoff/reecap.toml tran --corner tt,ss_cold,ss_hot,ff_hot -j 4``
and ``wake --corner tt`` at commit 086e724, with other runs beside them. The last column is
``bash .ci/run`` in a clean clone with an empty HOME; for its last 8 minutes ``make crossings
JOBS=5`` ran beside it. Measured like for like, the shared hold cut tran's analysis time by 19 %
(the same 30 cycles at tt side by side) and the shorter wake bench its time points by 15 %.
tran's transistor codes are the same before and after at tt, ss_cold and ss_hot (51, 971, 182,
840, 314, 708, 445, 577); at ff_hot the -0.9 V code moved from 52 to 51 with the top-plate mend,
which brought it to tt's. The second clean-clone run, on the same circuits with only documents and configuration outside
CI changed, gave the same figures. tran stays above the 20 minutes aimed at.

With the model, the same column adds two rows' worth of work: the model bench's 20 runs (31 to 45 s
each at de7b6f5, side by side with the transistor benches) and the faults, which signoff runs after
the spec check; the sndr fault reruns the 20 model runs one after another (10.4 min of faults at
de7b6f5, 12.7 at 85fb769, 9.8 at 4050fd5). The figures of the runs at de7b6f5 and 85fb769 are equal row for row; at 4050fd5, with tran's relative tolerance at 3e-4 and the model's offset search at 9 steps, tran's codes, step recovery, bridge levels and model agreement are the same at every corner, its power 67.77 against 67.84 uW, and the model's figures moved by at most 0.06 dB (sndr) and 0.02 LSB (dnl). The flow bench took
about 2 minutes. The machine's speed varied between runs: tran's unchanged deck took 21 minutes at
tt in the run at fd2ad47 and 33 minutes alone at 10:00 the same day.

Four clean-clone runs of ``bash .ci/run`` with an empty HOME came with the low-power range, the
last pinned to 2 cores (``taskset -c 0,1``) and the others alone on the 8 cores, each green with the same verdicts (reecap OPEN on the pending stress_headroom alone,
comp_core PASS, every planted fault caught):

.. list-table::
   :header-rows: 1

   * - Commit
     - What changed
     - Wall
     - CPU-minutes
     - tran a corner
     - Faults
   * - b3f0739
     - the low-power range
     - 36.3 min
     - 177.2
     - 18.7 to 20.3 min
     - 11.0 min
   * - 35827dd
     - model block decks side by side, lp's rows first, comp_core beside reecap
     - 31.3 min
     - 185.8
     - 20.3 to 22.4 min
     - 5.5 min
   * - b900995
     - tran's ten-frame schedule
     - 25.3 min
     - 138.1
     - 12.2 to 12.8 min
     - 4.8 min
   * - 9f02d2e, pinned to 2 cores
     - documents only since b900995
     - 66.6 min
     - 128.3
     -
     - 6.2 min

The first two ran the same transistor decks, so the 8.6 CPU-minutes between them, and tran's 7 to 11 %
longer corners, are the machine's own variation over an hour. In the last run wake took 7.0 to 7.8
minutes a corner, stress 5.0 to 5.3, lp 5.2, the model's 20 runs 2.2 minutes side by side and 4.7
minutes one after another under the sndr fault. Before its CI run, the ten-frame schedule was run by
``signoff sim signoff/reecap.toml tran`` at tt alone (13.4 CPU-minutes) and at ss_cold, ss_hot and
ff_hot side by side (12.9 minutes): the transistor codes are 51, 971, 182, 840, 314, 708, 445 and 577
at every corner, as with two frames a level, step_recovery 0 LSB and model_agreement 1 LSB (the model
gives 972 for 971 at tt, ss_cold and ss_hot and 313 for 314 at ff_hot).

CPU time of the benches at tt
-----------------------------

CI's budget is counted in CPU-minutes (user and system time of everything it runs), which
``.ci/run`` now prints beside its wall minutes. Each bench below was run alone as ``signoff sim
signoff/reecap.toml BENCH --corner tt -j 1 --out FOLDER`` at commit a2346ce (before) and with
comp_offset's deck of commit c5d39a8 (after), one ngspice at a time, with at most one other run of
this series and other workers' runs beside it; the CPU time is the children's user plus system time
of the shell that started signoff, read from /proc, which includes ngspice under signoff and under
the command benches.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU before
     - CPU after
     - Figures
   * - comp_offset, 40 samples
     - 15.9 min (951 s)
     - 5.6 min (339 s)
     - sigma 1.2992 mV before and after; 33 of the 40 offsets equal, 7 one search step (6.1 uV) lower
   * - tran (with the model's block simulations)
     - 15.4 min (927 s)
     - unchanged
     - 33 818 time points; codes 51, 971, 182, 840, 314, 708, 445, 577; power 67.772 uW
   * - wake
     - 11.3 min (680 s)
     - unchanged
     - 24 464 time points; t_wake 771.8 ns, vcm_err 0.546 %
   * - stress
     - 5.1 min (309 s)
     - unchanged
     - headroom -50.39 mV (pending row)
   * - model, 5 samples
     - 2.2 min (131 s)
     - unchanged
     - about 23 s of block simulations and 2.8 s of model runs a sample
   * - comp and bias_vcm
     - 0.8 min (46 s)
     - unchanged
     - comp_tdec 2.7005 ns
   * - flow (``make -s flow``, two cores)
     - 1.7 min (101 s)
     - unchanged
     - setup 3.6854 ns, hold 0.2453 ns, no violation

comp_offset spent its time on the 20 ps output step, which ngspice also takes as its largest
internal step: 2000 points a search step, 14 steps a sample. Its clock edge moved from 20 to 15 ns
after power-up and each step now ends 12 ns after the edge (a decision 2 uV from the offset takes
3.2 ns at tt); with the 20 ps step that alone gave 731 s, sigma 1.2995 mV and 36 of 40 offsets
equal, the rest one search step either way. An edge at 10 ns moved offsets by up to 24 uV, since the
power-up has not settled; one at 30 ns gave the 20 ns offsets exactly (5 samples). The 100 ps output
step then cut a search step to about 370 points. Five samples at ss_cold and five at ff_hot (the
corners of ``make offset-corners``) gave 4 and 2 offsets equal to the old deck's and the others one
search step apart, in 41 s against 116 s and 133 s.

Measured and not taken, on tran's deck cut to 30 cycles at tt (137 s, 26 408 iterations): KLU
(``.options klu``) was still running after 220 s and was stopped, and on the wake bench at tt
(commit 7679ac6, a copy of the project that differs in that line alone) it had used 10.5
CPU-minutes, unfinished, where the same deck with the default solver took 8.4 in all; ``itl4=40`` gave the same
iterations, so the rejected time points (1338 of 6598) are rejected on truncation error, not on
Newton failures; a largest step of 2 ns in place of 1 ns cut iterations by 4 %. ngspice spent 116 of
its 135 s of analysis loading the devices and 12 s factoring and solving, so the linear solver
cannot save much. In the full tran run 70 % of the simulated time is stepped at the 1 ns cap, but
those 6050 points are 18 % of the 33 818; the rest crowd the few nanoseconds after each clock edge
(183 points a cycle, 58 of them in the nanosecond after the rising edge). The model's block decks at
a 100 ps output step took 13 s a sample in place of 23 s but moved kick_array by 2 % and t_int by
0.4 %, and sndr by up to 0.02 dB, so they keep their 20 ps and 50 ps steps. Since commit 8c31a33 the offset
search's steps after its first run at 100 ps; the first step, which measures t_int, and the kick
decks keep 20 ps, and tt sample 1's parameters were the same to every printed digit (Model, "The
bench"). The benches save only
the vectors that their post-processing reads, except wake's i(vref) and v(vdd).

Estimate for CI at four corners from these runs, with the other corners of tran, wake and stress
taken on average 1.6 % above tt, as tran's in the last clean-clone run: tran 63, wake 46, stress 21,
model 9, comp_offset 16 before and 6 after, comp and bias_vcm 3, the planted faults about 12 (the
sndr fault's 20 model runs 9 of them), flow 2, tests and builds about 2, and the comparator core's
configuration (extraction, its checks and its fault) not measured here: about 175 CPU-minutes before
and 165 after at these runs' speed, against the 194 of the last clean-clone run with other runs
beside it. tran, wake and stress (about 130 CPU-minutes) are device evaluation at the
configuration's tolerances, so CI under 150 CPU-minutes needs fewer time points in those benches,
which their timing or the circuits set, not their options.

wake at tran's relative tolerance. The wake bench ran at the configuration's 1e-4 while tran runs
at 3e-4. With the deck's own ``.options reltol=3e-4`` it took 8.2 minutes at tt against 13.0 for
the same deck at 1e-4, run side by side (``signoff sim signoff/reecap.toml wake --corner tt`` on
the circuits of commit 01b56cf with the controller of a2346ce, in two copies of the project that
differ in that line alone): wake time 771.79 ns and the codes (735 first and settled) the same,
VCM's error 0.5104 against 0.5112 %, the power-down current 0.02431 against 0.02447 uA. The deck
now sets 3e-4. No tolerance is set looser than tran's, which doc/failures.rst ("Sine deck stopped
with a quiet isolbox diode named") shows survives a moving input with the same codes as 1e-4.

Measured and not taken, on the stress bench at tt and ss_cold on the circuits of commit 7c2e69b: an
output step of 0.2 ns in place of 0.1 ns (it is also ngspice's largest internal step there) took
3.5 minutes against about 5, with stress_headroom -32.03 against -31.98 mV at tt and -45.37
against -45.56 mV at ss_cold, but gate_overdrive 28.6 against 26.6 mV at ss_cold: the coarser
grid reads the rows' extremes less closely, so the bench keeps 0.1 ns.

Lowest top-plate level in each bit step at ff_hot
-------------------------------------------------

The stress bench prints, at every corner, the lowest level of each top plate in each bit step of
its three conversions (from a rising clock edge to the next while the comparator is enabled).
Copied from the ff_hot run of the clean-clone CI at 7c2e69b (``build/signoff/reecap/spec/stress/
ff_hot/post.log``), in volts. The first conversion is of -1 V, the second and third of +1 V (the
third cut by power-down after four steps); step 0 is the MSB trial.

.. list-table::
   :header-rows: 1

   * - Step
     - Start (ns)
     - top_p (V)
     - top_n (V)
   * - 0
     - 90.96
     - 0.3796
     - -0.2192
   * - 1
     - 136.41
     - 0.4740
     - -0.1153
   * - 2
     - 181.87
     - 0.5129
     - 0.1664
   * - 3
     - 227.32
     - 0.4864
     - 0.2997
   * - 4
     - 272.78
     - 0.4631
     - 0.3511
   * - 5
     - 318.23
     - 0.4479
     - 0.3777
   * - 6
     - 363.69
     - 0.4400
     - 0.4009
   * - 7
     - 409.14
     - 0.4370
     - 0.4163
   * - 8
     - 454.59
     - 0.4361
     - 0.4256
   * - 9
     - 500.05
     - 0.4357
     - 0.4304
   * - 10
     - 590.96
     - -0.2768
     - 0.3718
   * - 11
     - 636.41
     - -0.0612
     - 0.6789
   * - 12
     - 681.87
     - 0.1902
     - 0.5619
   * - 13
     - 727.32
     - 0.3163
     - 0.5000
   * - 14
     - 772.78
     - 0.3791
     - 0.4664
   * - 15
     - 818.23
     - 0.4099
     - 0.4478
   * - 16
     - 863.69
     - 0.4255
     - 0.4396
   * - 17
     - 909.14
     - 0.4333
     - 0.4366
   * - 18
     - 954.59
     - 0.4374
     - 0.4358
   * - 19
     - 1000.05
     - 0.4396
     - 0.4361
   * - 20
     - 1090.96
     - -0.2757
     - 0.3733
   * - 21
     - 1136.41
     - -0.0598
     - 0.6804
   * - 22
     - 1181.87
     - 0.1917
     - 0.5634
   * - 23
     - 1227.32
     - 0.3177
     - 0.5015

The lowest, -0.277 V, is the P plate in the MSB trial of a +1 V conversion, where every arm but
arm 9 falls from VIN to VSS; the plate does not go lower at later steps. The eight codes of tran at
ff_hot in the same run equal those at tt.
