# reecap

reecap is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on IHP SG13G2 at 1.2 V. It digitises
rail voltages for a power-management chip that sleeps it between readings: a code is valid within
1 µs of power-down release, and asleep it draws leakage only. The converter is a bottom-plate-sampled,
binary-weighted charge-scaling DAC on each side, with bootstrapped NMOS input switches, a two-phase
latched comparator and a SystemVerilog SAR controller that runs inside ngspice through d_cosim.

## Block diagram

```
 VINP ──[bootstrap P]── gate ──▶ [cdac_half P] ── top_p ──┐
                                   ▲ pg/ng (11)           ├──▶ [comparator] ── comp ──┐
 VINN ──[bootstrap N]── gate ──▶ [cdac_half N] ── top_n ──┘      ▲ clkc  ▲ ibc         │
                                   ▲ pg/ng (11)                  │       │             │
                             [dac_driver x22]      [phase_gen]───┘  [bias_cell] ◀── IBIAS
                                   ▲               [vcm_gen] ──▶ VCM (top plates)     │
 CLK, PD ──▶ sar_ctrl (d_cosim) ── trk, cmp_en, pd_a, wake, b[9:0], bn[9:0] ◀── comp ─┘
                    └──▶ DOUT[9:0], DRDY
```

The top plates are held at VCM (one third of VDD) while the bottom plates track the inputs. A
conversion takes 11 cycles of the 22 MHz clock: one to track and ten bit trials, MSB first. The
comparator's plus input is top_n, so a high decision keeps the bit under trial.

## Results

Every figure below was simulated in ngspice by the clean-clone CI run of `.ci/run` at commit fd2ad47
and is the worst over the corners named. The comparator rows run on the comparator core extracted
from its layout (`layout/comp_core.py`, 21.1 by 31.3 µm), with the rest of the comparator on the
schematic; every other row runs on the schematic. signoff's table labels the comparator rows
"schematic", because the comparator's other blocks are not drawn; the run folders' netlists hold
the extracted core. The model's rows are not built.

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| comp_tdec | at most 5 ns | 3.92 ns at ss_cold (2.70 tt, 3.73 ss_hot, 2.19 ff_hot) | all four | comp |
| comp_offset | sigma at most 5 mV | 1.30 mV over 40 fixed-seed samples (-4.28 to +2.42 mV) | tt | comp_offset |
| adc_codes, adc_codes_tt | at most 2 LSB | 0.5 LSB at every corner | all four, tt | tran |
| wake_time | at most 1000 ns | 771.8 ns at every corner (the frame sets it) | all four | wake |
| pd_current | at most 5 uA | 2.63 uA | ff_hot | wake |
| power | at most 350 uW | 67.8 uW | tt | tran |
| rtl_bench | 0 failures | 0 | none (logic) | rtl |
| sndr, model_agreement | | not built: the model is pending | all four | model, tran |
| flow rows | | not built: the controller's flow is pending | none (logic) | flow |

In `signoff/comp_core.toml` the drawn core passes DRC, LVS and extraction (46 fF of wiring), and
comp_tdec on it alone is 3.92 ns at ss_cold.

Own rows of the project:

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| stress_headroom | at least 0 mV | -55.3 mV at ss_cold (-50.4 tt, -43.8 ss_hot, -40.3 ff_hot), unmet and pending | all four | stress |
| comp_tdec_cold_high | at most 5 ns | 2.92 ns | ss_cold at 1.32 V | comp |
| bridge_levels | at most 20 mV | 0.0 mV | all four | tran |
| step_recovery | at most 1 LSB | 0 LSB | all four | tran |
| wake_vcm | at most 1 % | 0.55 % at tt (0.40 ss_cold, 0.35 ss_hot, 0.26 ff_hot) | all four | wake |
| bias_current | -15 to 15 % | 10.4 % at ff_hot | all four | bias_vcm |
| bias_up | at most 100 ns | 8.2 ns at ss_cold | all four | bias_vcm |
| vcm_ratio | -1 to 1 % | 0.13 % at tt | all four | bias_vcm |
| vcm_release | at most 1 % | 0.50 % at ff_hot | all four | bias_vcm |
| vcm_pd_current | at most 100 nA | 56.4 nA at ff_hot | all four | bias_vcm |

The eight codes of tran are 51, 971, 182, 840, 314, 708, 445 and 577 at every corner. The
comparator's input-referred noise from `make comp` is an estimate from .noise of the core held in
its integration phase, since ngspice has no periodic noise analysis: 274 uV rms at tt, 179 uV at
ss_cold, 303 uV at ss_hot and 382 uV at ff_hot. tran's power at tt includes VREF and excludes the
controller and the bench's bias current.

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, ±1.0 V full scale at 0.5 V common mode |
| VREF | in | 1.0 V reference |
| IBIAS | in | 10 µA bias current |
| CLK | in | 22 MHz conversion clock |
| PD | in | power-down, high asserts asynchronously |
| DOUT[9:0] | out | output code, offset binary |
| DRDY | out | high for one cycle when DOUT holds a new code |
| VDD, VSS | supply | 1.08 V to 1.32 V |

DOUT is valid from one DRDY pulse to the next while PD is low. PD clears DOUT and DRDY at once, so a
code must be captured before PD is raised. After PD is released the first DRDY follows within 20 clock
cycles.

## Set-up

The tools come with the machine: ngspice 45, Verilator, Icarus Verilog, Yosys, KLayout, Magic,
Netgen and `signoff`, the project's sign-off tool. Two commands do all the set-up and run the main
checks:

```
make tran          # builds the controller library, draws the comparator core, converts the eight DC inputs at tt
make test          # installs the Python packages into .venv, then runs the pytest cases
```

`.ci/run` checks for the system tools, calls `make test` and `make gds`, then runs
`signoff run` on both configurations, `signoff/reecap.toml` (kind models, the whole converter) and
`signoff/comp_core.toml` (kind analog, the drawn comparator core), and prints the pending list.
Only a last line of `SIGNOFF PASS` from each is signed off. What is not met yet is listed in
`signoff/pending`. Two clean-clone runs took 25 and 32 minutes on 8 cores, most of it the four corners of
tran (20 to 22 and 26 to 28 minutes each, run side by side).

| target | what it runs |
|---|---|
| `make tran`, `make wake`, `make stress`, `make bias_vcm` | one bench at `CORNER` (tt by default) |
| `make comp` | decision time and the 40 offset samples at `CORNER` |
| `make gds` | draws `build/layout/comp_core.gds` |
| `make layout` | draws, extracts, runs comp on the extracted core at tt, measures LU.b and the wide-line spacing, redraws `doc/comp_core_layout.png` |
| `make offset-corners` | the 40 offset samples at ss_cold and ff_hot, outside CI |
| `make crossings` | comp, bias_vcm and stress at the crossings of the supply and temperature ranges, outside CI |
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
