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

Figures from the schematic, with the comparator core as drawn at the time of the run only where
said. comp and stress ran at commit 090f456, before the comparator core was drawn, before the hold
logic moved into phase_gen and before the driver and TRKD changes; bias_vcm ran again after the
divider's mend below (``signoff sim sweeps/crossings.toml bias_vcm`` at the same corners). The
stress figures at the crossings were not made again on the final circuits. The rows are those of
the project's configuration, and the stress bench's figures without a row are given as well.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - comp.tdec_ns (comp_tdec, at most 5)
     - no value
     - 2.49
     - 3.41
     - 2.56
   * - comp.i_static_ua
     - no value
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
   * - bias_vcm.i_pd_bias_na
     - 0.003
     - 19.0
     - 0.62
     - 0.05
   * - stress.headroom_mv (stress_headroom, at least 0)
     - -58.5
     - -30.5
     - -41.6
     - -48.9
   * - stress.gate_overdrive_v (GATE over VIN + 0.85 VDD)
     - 0.066
     - 0.014
     - 0.029
     - 0.055
   * - stress.lead_ns (input gate falling after the top plates open)
     - 0.64
     - 0.77
     - 1.12
     - 0.47
   * - stress.top_settle_mv
     - 0.02
     - 0.02
     - 0.47
     - 0.01

What failed
~~~~~~~~~~~

The comparator bench had no value at ss_cold_high: its operating point failed (gmin and source
stepping both failed, with a wild iterate reported in the rppd of comp_phases) and the transient
stopped, so comp_tdec was not measured there. The deck printed zeros for tdec_ns and tint_ns, and
signoff reported the run as void and the row as not measured. The bench now starts from power-up
and needs no operating point. Run again on the extracted core (``signoff sim sweeps/crossings.toml
comp --corner ss_cold_high`` with the bench of commit a579217), it gives comp_tdec 2.92 ns, tint 2.42 ns and a noise
estimate of 210 µV, and the case is kept as the own row comp_tdec_cold_high (ss_cold with VDD at
1.32 V), which CI runs.

stress_headroom misses at every crossing, as it does at the four corners of CI, for the causes given
in the design failure notes (the bootstrap's enable kicks and the well): the worst device at each
crossing is an inner node of the enable NOR lifted over VDD (xen_nor_p3 or xen_nor_p2, gate to
source).

The input gate falls 0.47 ns after the top plates open at ff_cold_wcs, under the 0.5 ns that the
budget of phase_gen asks at ff_hot. It is not a row, and the top plates still open first.

Every row of the bias cell and VCM holds at the crossings. At the corners of CI, vcm_release first
missed at ss_cold (1.11 %) and ss_hot (1.07 %), where the divider's header drop put the settled VCM
0.7 to 0.8 % under VDD/3 (0.54 to 0.98 % low at the crossings). The bottom resistor of each leg is
now 1.1 % longer: the settled error is within 0.4 % and the error at release within 0.5 % at the
four corners of CI and the four crossings.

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
