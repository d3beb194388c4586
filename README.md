# reecap

reecap is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on IHP SG13G2 at 1.2 V. It digitises
rail voltages for a power-management chip that sleeps it between readings: a code is valid within
1 µs of power-down release. Asleep it draws leakage from VDD and VREF, while the bias current keeps
flowing into IBIAS, so the source of IBIAS is to be gated off in power-down. The converter is a
bottom-plate-sampled, binary-weighted charge-scaling DAC on each side, with bootstrapped NMOS input
switches, a two-phase latched comparator and a SystemVerilog SAR controller that runs inside ngspice
through d_cosim.

## Block diagram

```
 VINP ──[bootstrap P]── gate ──▶ [cdac_half P] ── top_p ──┐
                                   ▲ pg/ng (11)           ├──▶ [comparator] ── comp ──┐
 VINN ──[bootstrap N]── gate ──▶ [cdac_half N] ── top_n ──┘      ▲ clkc  ▲ ibc         │
                                   ▲ pg/ng (11)                  │       │             │
                             [dac_driver x22]      [phase_gen]───┘  [bias_cell] ◀── IBIAS
                                   ▲     LP ──▶ [vcm_gen] ──▶ VCM (top plates)     │
 CLK, PD, LP ──▶ sar_ctrl (d_cosim) ── trk, cmp_en, pd_a, wake, bias_off, b, bn ◀── comp ─┘
                    └──▶ DOUT[9:0], DRDY
```

The top plates are held at VCM (one third of VDD) while the bottom plates track the inputs. A
conversion takes 11 cycles of the 22 MHz clock: one to track and ten bit trials, MSB first. The
comparator's plus input is top_n, so a high decision keeps the bit under trial. With LP high the
frame adds 33 idle cycles after the LSB, in which the comparator's bias is off and VCM runs on a
2.5 µA divider: 500 kS/s.

## Results

<!-- results: written by make datasheet -->
Written by `make datasheet` (reecap/datasheet.py) from the sign-off run of commit d847b8f made by .ci/run (build/signoff/reecap, build/signoff/comp_core); verdicts reecap OPEN, comp_core PASS, finished 2026-12-27 04:59 UTC. Each figure is the worst over the corners named; doc/datasheet.rst has every corner, the run folders and the open items.

The state is signoff's: "met on the schematic" means that the row's configuration simulated some blocks from their schematic netlists, while the source column says whether the figure comes from the model, the schematic or the extracted comparator core.

| row | kind | limit | worst figure | at | corners | source | state |
|---|---|---|---|---|---|---|---|
| comp_tdec | locked | at most 5 ns | 3.9162 ns | ss_cold | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| comp_offset | locked | sigma at most 5 mV | 1.4169 mV | tt, sigma of 40 samples | tt | schematic, comp_core extracted | met on the schematic |
| adc_codes | locked | at most 2 LSB | 0.5 LSB | tt | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| wake_time | locked | at most 1000 ns | 817.25 ns | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| pd_current | locked | at most 5 uA | 2.6627 uA | ff_hot | ff_hot | schematic, comp_core extracted | met on the schematic |
| power | locked | at most 350 uW | 71.537 uW | tt | tt | schematic, comp_core extracted | met on the schematic |
| sndr | locked | at least 54 dB | 59.3 dB | ff_hot sample 3 | tt, ss_cold, ss_hot, ff_hot | model | met on the schematic |
| adc_codes_tt | locked | at most 2 LSB | 0.5 LSB | tt | tt | schematic, comp_core extracted | met on the schematic |
| model_agreement | locked | at most 1 LSB | 1 LSB | tt | tt, ss_cold, ss_hot, ff_hot | model and schematic, comp_core extracted | met on the schematic |
| rtl_bench | locked | at most 0 | 0 | tt | tt | RTL | met |
| flow_setup_slack | locked | at least 0 ns | 3.7128 ns | tt | tt | routed netlist (OpenROAD) | met |
| flow_hold_slack | locked | at least 0 ns | 0.2486 ns | tt | tt | routed netlist (OpenROAD) | met |
| flow_violations | locked | at most 0 | 0 | tt | tt | routed netlist (OpenROAD) | met |
| sndr_stretch | stretch | at least 58 dB | 59.3 dB | ff_hot sample 3 | tt, ss_cold, ss_hot, ff_hot | model | met on the schematic (stretch) |
| dnl_stretch | stretch | at most 0.5 LSB | 0.3116 LSB | ff_hot sample 1 | tt, ss_cold, ss_hot, ff_hot | model | met on the schematic (stretch) |
| lp_codes | own | at most 2 LSB | 0 LSB | tt | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| mode_change | own | at most 2 LSB | 0 LSB | tt | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| lp_codes_tt | own | at most 2 LSB | 0 LSB | tt | tt | schematic, comp_core extracted | met on the schematic |
| lp_power | own | at most 25 uW | 18.767 uW | tt | tt | schematic, comp_core extracted | met on the schematic |
| lp_wake | own | at most 1000 ns | 817.25 ns | tt | tt | schematic, comp_core extracted | met on the schematic |
| comp_tdec_cold_high | own | at most 5 ns | 2.924 ns | ss_cold vdd=1.32 | ss_cold vdd=1.32 | schematic, comp_core extracted | met on the schematic |
| stress_headroom | own | at least 0 mV | -45.55 mV | ss_cold | tt, ss_cold, ss_hot, ff_hot | schematic | missed on the schematic, pending |
| switch_gap | own | at least 0.2 ns | 2.221 ns | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| input_dip | own | at most 5 mV | 3.902 mV | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| gate_overdrive | own | at least 0 V | 0.02259 V | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| bridge_levels | own | at most 20 mV | 2.2204e-13 mV | tt | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| step_recovery | own | at most 1 LSB | 0 LSB | tt | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| wake_vcm | own | at most 1 % | 0.50831 % | tt | tt, ss_cold, ss_hot, ff_hot | schematic, comp_core extracted | met on the schematic |
| bias_current | own | -15 to 15 % | 10.374 % | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| bias_up | own | at most 100 ns | 12.116 ns | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| vcm_ratio | own | -1 to 1 % | 0.22318 % | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| vcm_release | own | at most 1 % | 0.50941 % | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| vcm_pd_current | own | at most 100 nA | 62.923 nA | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| sndr_lp | own | at least 54 dB | 59.371 dB | ff_hot sample 5 | tt, ss_cold, ss_hot, ff_hot | model | met on the schematic |
| sndr_lp_stretch | stretch | at least 58 dB | 59.371 dB | ff_hot sample 5 | tt, ss_cold, ss_hot, ff_hot | model | met on the schematic (stretch) |
| bias_restart | own | at most 45.45 ns | 12.066 ns | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| vcm_lp_ratio | own | -1 to 1 % | 0.2317 % | ff_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| vcm_lp_match | own | at most 0.1 % | 0.02954 % | ss_hot | tt, ss_cold, ss_hot, ff_hot | schematic | met on the schematic |
| comp_tdec (comp_core) | locked | at most 5 ns | 3.9162 ns | ss_cold | tt, ss_cold, ss_hot, ff_hot | extracted | met |

pd_current counts the current of VDD alone. In power-down the bias cell's reference diode stays on IBIAS, so the whole bias current keeps flowing into IBIAS, outside the row's figure: the source of IBIAS is to be gated off in power-down.
<!-- end of results -->

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, ±1.0 V full scale at 0.5 V common mode |
| VREF | in | 1.0 V reference |
| IBIAS | in | 10 µA bias current; the bias cell's reference diode stays on IBIAS in power-down, so the whole current keeps flowing into it until its source is gated off |
| CLK | in | 22 MHz conversion clock |
| PD | in | power-down, high asserts asynchronously, release synchronised to CLK |
| LP | in | range select: high selects the 500 kS/s low-power range, taken at the start of a frame through two flip-flops on CLK |
| DOUT[9:0] | out | output code, offset binary |
| DRDY | out | high for one cycle when DOUT holds a new code |
| VDD, VSS | supply | 1.08 V to 1.32 V |

DOUT is valid from one DRDY pulse to the next while PD is low. PD clears DOUT and DRDY at once, so a
code must be captured before PD is raised. Power-down raised during the MSB trial of a full-scale
conversion is not among the stress bench's cases and fails row stress_headroom by far more than its
worst figure under Results: the arm left on VREF floats while the top plate is pulled toward VCM, and its plate rises
above the supply (design review R26). The release of PD may come at any time: it reaches the
controller through two flip-flops on CLK, and the first DRDY follows at the 18th rising edge of CLK
after it, within 20 clock cycles.

LP = 1 stretches each frame to 44 cycles of the same clock: the track cycle and ten trials as in
the normal range, then 33 idle cycles in which the arms hold the last code and the comparator's
clock and bias are off, so the converter runs at 500 kS/s. LP may change at any time. It passes two
flip-flops on CLK and is taken at a frame's first edge, the one that starts its track, so a frame
never changes length once started, and the first frame that starts three or more rising edges after
a change runs in the new range. The frame after a power-down release is the same in both ranges,
and the frames after it follow LP.

## Set-up

The tools come with the machine: ngspice 45, Verilator, Icarus Verilog, Yosys, KLayout, Magic,
Netgen and `signoff`, the project's sign-off tool. Two commands do all the set-up and run the main
checks:

```
make test          # installs the Python packages into .venv, then runs the pytest cases
make tran          # builds the controller library, draws the comparator core, converts the eight DC inputs at tt
```

`make tran` runs the whole converter on transistors at `CORNER` (tt by default), then the model at the
same corner, into `build/tran`. It prints nothing while ngspice runs; at the end it prints the bench's
figures and rows, then the eight DC inputs with their codes, the ideal codes and the error after offset
removal, read from the bench's log `build/tran/spec/tran/tt/command.log`. The bench converts ten
frames: the wake frame at -0.9 V, two frames after each of the two largest steps and one at each other
level. At tt it took 13.4 minutes of CPU time in one process (`signoff sim signoff/reecap.toml tran
--corner tt` on the circuits of this build, beside three other runs on this machine's 8 cores).

`.ci/run` installs the Debian packages that the build needs where they are missing (make, patch,
g++, python3-venv), checks for the EDA tools, calls `make test`, `make gds` and `make model`, and
then runs `signoff run` on both configurations side by side: `signoff/reecap.toml` (kind models, the
whole converter) and `signoff/comp_core.toml` (kind analog, the drawn comparator core). It writes the
datasheet and the results above with `make datasheet`, prints the pending list and each
configuration's last line, and ends with its wall minutes and CPU-minutes, the user and system time
of the script and of everything it started, ngspice under signoff included. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. The clean-clone run of commit b900995 with an empty HOME took 25.3 minutes and
138.1 CPU-minutes on this machine's 8 cores: the spec check 18.6 minutes (tran 12.2 to 12.8 minutes
a corner, wake 7.0 to 7.8, stress 5.0 to 5.3, lp 5.2, the corners of each side by side), the planted
faults 4.8 minutes, nearly all of it the sndr fault's 20 model runs, which signoff runs one after
another. A clean-clone run of commit 9f02d2e (documents only since b900995) pinned to 2 cores
(`taskset -c 0,1 bash .ci/run`, alone) took 66.6 minutes and 128.3 CPU-minutes with the same
verdicts. Earlier runs and the bench times are in `doc/corner_runs.rst`.

| target | what it runs |
|---|---|
| `make tran`, `make wake`, `make lp`, `make stress`, `make bias_vcm` | one bench at `CORNER` (tt by default); tran into `build/tran`, the others into `build/signoff/reecap`, which they empty first; lp runs in CI at tt alone |
| `make comp` | decision time and the 40 offset samples at `CORNER` |
| `make gds` | draws `build/layout/comp_core.gds` |
| `make layout` | draws, extracts, runs comp on the extracted core at tt, measures LU.b and the wide-line spacing, redraws `doc/comp_core_layout.png` |
| `make offset-corners` | the 40 offset samples at ss_cold and ff_hot, outside CI |
| `make crossings` | comp, bias_vcm and stress at the crossings of the supply and temperature ranges, outside CI |
| `make sine` | the whole converter on a near-Nyquist sine at the four corners of CI and the four crossings, and on a second sine (5 periods in 24 samples, -6 dBFS) at ss_cold, with tran's tolerances and a largest step of 200 ps (tran's is 1 ns), one run a core; each prints its record's SINAD beside an ideal quantiser's on the same samples; outside CI, about 45 to 50 CPU-minutes a run |
| `make rtl-bench` | the controller's self-checking bench in Icarus |
| `make top-leak` | the current into a top plate against its voltage at `CORNER`, outside CI |

The runs outside CI and their results are in `doc/corner_runs.rst`.

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; leaves and the parents comparator, adc_core and reecap |
| layout/ | the comparator core's KLayout script, its picture and the own rule measurement |
| rtl/ | sar_ctrl, its d_cosim wrapper and its bench |
| benches/ | ngspice decks, and the script that types out the stress bench's controller sequence |
| reecap/ | Python measurement package |
| tests/ | pytest cases, the layouts they write (tests/cases) and the planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| sweeps/ | the configuration of the crossings, outside CI |
| doc/ | design review table, failure notes, runs outside CI, layout picture |
