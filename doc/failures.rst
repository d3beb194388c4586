Design failures
===============

Each failure met while building reecap, with its cause and the fix now in place.

Controller outputs above bit 31 read wrong through d_cosim
----------------------------------------------------------
With one 35-bit output vector, the bridged trk node carried dout bit 2. ngspice's Verilator shim
tests each bit of a port with a plain integer shift, so bits 31 and up of a wide port read other bits.
The wrapper now has one input vector and two output vectors of 24 bits or fewer, and ``make cosim``
fails if Verilator's port order ever differs from the order the top subcircuit assumes.

d_cosim library built under an empty name
-----------------------------------------
vlnggen names its output after a ``.v`` source, so a build from SystemVerilog files wrote a library
named ``.so``. The build renames it to build/cosim/sar_ctrl_cosim.so.

Raw reader accepted damaged files
---------------------------------
An ASCII raw file cut inside its last number was read without error, a garbled variable count raised
a plain ValueError, and plots of zero points and non-finite complex values were accepted. The reader
now rejects all four, and tests/test_raw.py covers each.

RTL bench edge cases
--------------------
The RTL bench first took an input before PD had ever been asserted, when the controller's registers
were still unknown, and it sampled DRDY at the clock edge that changes it. It now starts only after
the first PD pulse and samples 1 ps after each edge. Icarus's ``$isunknown`` on a concatenation
misfired, so the unknown-output check reduces the outputs with XOR and compares against x.

Bootstrap delay nodes kicked past the rails
-------------------------------------------
The stress bench at tt found 1.83 V across the drain and source of the second delay inverter of the
bootstrap's enable path. The delay was two inverters of 1 µm channel length, and the gate charge of
the 4 µm PMOS in the enable NOR pulled their weakly driven output 0.63 V below VSS when the enable
fell. The delay is now an inverter into 13 kΩ of rppd and 100 fF of cap_cmim, followed by an
inverter of 1 µm and 2 µm that holds trkb_late against the NOR's gate charge.

Stress bench started from an unreal state
-----------------------------------------
From the all-zero state of ``uic`` with PD low, the first track found the top plates near 1 V, and
the floating bottom plates of the dummy arm were pushed 0.39 V below VSS while the reference and
ground switches had opened and the input switch had not yet closed. A converter that has run leaves
its top plates within an LSB or so of VCM, and the macro starts in power-down. The bench now holds
PD high for its first 30 ns.

N arms jumped to VREF under floating top plates after power-down
----------------------------------------------------------------
With bn the plain complement of b, the controller's cleared register put every N arm on VREF as soon
as power-down was released, while the top-plate switches were open. The top plate rose to about
1 V, and at the first track the top-plate switch pulled it back to VCM while the reference and
ground switches had already opened, dragging the dummy's bottom plate 0.33 V below VSS (stress
bench at tt). bn now stays low from power-down until the first trial, so both sides' bottom plates
stay on VSS until the first track, and the RTL bench checks bn against that rule.

Top plates unsettled after a full-scale step at ss_cold
-------------------------------------------------------
tran at ss_cold gave a first code 2 LSB from the DC code after each near-full-scale step (row
step_recovery), and the stress bench left 5.3 mV on the P top plate at the sampling edge after its
1 V step. The step lifts the top plate about 1 V above VCM, where the 2 µm NMOS top-plate switch
only slews at its 0.72 V gate drive, and its linear time constant near VCM was 6.5 ns. A PMOS top-plate
switch in parallel now pulls a top plate that stands above VCM. With the 2 µm NMOS kept, the PMOS
alone still left a first code 2 LSB off at ss_cold, so the NMOS was made faster too (next note).

Top-plate switch leakage at ff_hot
----------------------------------
A single 4 µm NMOS top-plate switch settled the step at ss_cold (0.03 mV left at the sampling edge)
but moved the end codes of tran by 1 LSB at ff_hot, to 2.375 LSB against the 2 LSB of adc_codes.
During the first trials of a near-full-scale input, one top plate sits near VSS, where the switch
has no negative gate drive and leaks at 125 C. The NMOS is now two 8 µm devices in series: they
settle like one 4 µm device (0.18 mV left at the sampling edge at ss_cold, first codes equal to the
DC codes at every corner), and at ff_hot the end codes are back where the 2 µm switch left them.

Input-switch gate over VDD above its well at power-down
-------------------------------------------------------
Power-down entered mid-track at ss_cold put 1.196 V from gate to bulk on every input switch
(stress bench). The well fell in about 0.3 ns through the 8 µm pull-down, while GATE followed it
through the boost capacitor and xconnect about 0.2 V behind. A stronger X pull-up and discharge
switch gave only 1.183 V, since the discharge switch has no gate drive while the well is still
near VIN. Those two were put back, and the well's pull-down is now driven by a weak inverter, so it
turns on over about 1 ns. The input switches' gate-to-bulk voltage is now 20 mV over the supply
at ss_cold and under it at the other corners.

Logic nodes of the bootstrap kicked past the rails
--------------------------------------------------
After the fixes above, the largest terminal-pair voltage in the stress bench still comes from
nodes that the enable's edges kick past a rail for a few tens of picoseconds: trkb_late and X of
the bootstrap (X dips about 0.15 V under the well while the boosted top plate is still high, so
xconnect sees 1.16 V at ss_cold), and a bottom plate held on VREF that the first track start lifts
0.1 V, against a well on VSS. At ss the reference is only 80 mV under the supply. The row
stress_headroom stays unmet and pending, with its figure.

Comparator core layout: PCell metal read twice
----------------------------------------------
The first extraction of the drawn comparator core shorted IBC to VDD. The script found each
transistor's source and drain strips from the PCell's Metal1 shapes without merging them; the
drawing and pin shapes of one strip counted twice, so the diode's drain connection landed on its
source strip. The script now merges each PCell layer before it reads strips and fingers.

Comparator core layout: implant and tap spacing
-----------------------------------------------
The first drawing that matched the schematic failed the kit's DRC: the PCells' own pSD of
neighbouring PMOS units in the input pair and the mirror lay 0.24 µm apart (pSD.b, 0.31 µm), the
bottom n-well tap's contacts sat 0.04 µm from the latch row's pSD (Cnt.g1), and the top tap's
Metal1, larger than the script assumed, left a 0.09 µm notch beside a source strip (M1.b). Each
PMOS row now has one pSD over all its units, the bottom tap lies 0.4 µm lower, and both supply
rails take their extent from the taps' own Metal1.

Comparator missed 1 mV decisions at the hot corners on the first extracted core
-------------------------------------------------------------------------------
With the first drawn core, the comp bench found no output crossing at ss_hot and ff_hot: the
decision went the wrong way at 1 mV. The 40 offset samples at tt on that core had a mean of
-0.86 mV against a sigma of 1.24 mV. Extraction gave latm 8.84 fF against latn 8.57 fF: latm's
Metal2 track over the input pair spanned 12.9 µm and latn's 10.2 µm, and the reset via stacks lay
0.36 µm from the latm cross-coupling track (reset to latm 0.34 fF, to latn 0.18 fF). Both tracks
over the pair now span the same length in mirror image, the cross-coupled gate stubs and the
latm and latn verticals have equal lengths, and the reset and strobe tracks lie 1.2 µm and more
below the cross-coupling tracks. latm and latn now extract to within 0.03 fF of each other.

Offset search steps steered by a failed operating point
-------------------------------------------------------
The 40 offset samples at ss_cold and ff_hot (``make offset-corners`` on the schematic) ran each of
the 14 search steps from an operating point. In 6 of 78 sample runs one or more steps found no
operating point: Newton, gmin and source stepping failed, and ngspice's transient fallback stopped
with "timestep too small". That step then had no data, the comparison of its last output read an
undefined vector, and the search halved towards the low side without a decision. Each step now
starts from power-up (``uic``, VDD ramped in 1 ns, reset held for 20 ns), and the bench prints the
offset only when all 14 steps simulated. Without mismatch the power-up start gives -0.070 mV at tt
and -0.064 mV at ss_cold, the same to the search's 6 µV step with the reset held 40 ns; the old
start gave -0.125 mV at tt.

OSDI warnings of rppd instances
-------------------------------
ngspice prints "V(i1,c) voltage is greater than specified by vmax" for an rppd (the r3_cmc model,
whose default vmax is 9.9e9 V). It appears in 41 of 89 run logs of the comparator benches of this
build (comp and comp_offset, schematic and extracted core, at ss_cold, ss_hot and ff_hot) and in
none of 14 tran, wake and stress run logs. Every such warning names one instance, the integration delay resistor of comp_phases (xcmp.xphases.xrd), and stands inside
the operating-point search: 613 warnings, 234 of them between the first Newton attempt and the
start of gmin stepping, 344 inside failed dynamic or true gmin stepping, and 35 inside a transient
fallback that then failed. None stands inside a transient. Where the search ends in a solution, both ends
of the resistor sit at VDD with nothing across it. They come from rejected iterates, so no
circuit change was made; the offset bench no longer needs an operating point (note above).

Top plates dipped below VSS at each bit step (ff_hot codes)
-----------------------------------------------------------
tran at ff_hot gave 52 for −0.9 V where tt gave 51, so code_err_lsb was 1.375 against 0.5 at tt
(design review R13). The bench ``benches/top_leak.sp`` holds one top plate at a swept V_top with
every device on it in its trial state. At ff_hot nearly all of the current into the plate is the
channel of the NMOS stack xtop/xtop_stack, from VCM (current into the plate, nA; the comparator's
input gate draws a little out of it):

=========  ========  ============  ===========  ===========  ==========
V_top (V)  total     NMOS channel  NMOS drain   PMOS drain   comparator
=========  ========  ============  ===========  ===========  ==========
−0.30      15 046    15 045        0.24         0.35         −0.09
−0.20      1 764     1 764         0.02         0.33         −0.06
−0.10      157       157           0.001        0.31         −0.05
0          13.5      13.2          0.0005       0.29         −0.05
0.10       1.3       1.1           0.001        0.27         −0.04
0.20       0.27      0.09          0.002        0.25         −0.03
=========  ========  ============  ===========  ===========  ==========

The NMOS channel at the other corners, at 0 V and −0.2 V: 0.05 and 29 nA at tt, 0.42 and 94 nA at
ss_hot, 0.00002 and 0.09 nA at ss_cold.

No sizing of the NMOS lowers its leakage without slowing its settling: at L = 0.13 µm the product
of the leakage at V_top = 0 (ff_hot) and the on-resistance at VCM (ss_cold) stays near
12.5 nA·kΩ for one to four devices in series (one 4 µm: 15.9 nA and 1.14 kΩ; two 8 µm: 13.2 nA
and 0.97 kΩ; three 12 µm: 13.9 nA and 0.88 kΩ; two 4 µm: 5.5 nA and 2.29 kΩ), and longer
channels leak more for the same resistance (two 9 µm at 0.15 µm: 23 nA and 0.73 kΩ), since the
shortest devices have the highest threshold in this kit.

The top plates' waveforms in tran, weighted by that table, showed where the charge leaks. The
settled trial levels stay above about 0 V and leak about 0.4 fC a conversion; the rest came from
dips at the bit steps, where the ground switches of one step closed about 1 ns before its
reference switches: −0.33 V for about 2 ns at the second trial of −0.9 V (7.3 fC of the 8.3 fC
on top_n) and −0.25 V at the first trial of +0.9 V (2.1 fC of 2.5 fC on top_p). 8 fC on 2.3 pF
is 3.6 mV, almost two LSB. The ground switches' pull-up (xng_p of dac_driver) is now 1 µm long
instead of 0.5 µm, so they close later than the reference switches of the same step: the dips
are −0.22 V and −0.17 V and the charge 1.2 fC and 0.85 fC, and tran at ff_hot gives the tt codes
at all eight inputs (code_err_lsb 0.5, step_err_lsb 0 at every corner). The bottom plates swing
less below VSS (−0.25 V against −0.35 V at ff_hot, −0.16 V against −0.19 V at ss_cold), but at
ss_cold they now overshoot VREF to 1.13 V against 1.05 V before, over the 1.08 V supply; the
stress bench has to judge that. A faster reference close as well (xpg_n twice as wide) lowered
the charge to 0.7 fC but lifted the bottom plates further, and was left out. The model's leakage
term has to cover these dips, not only the settled trial levels.

tran and wake too slow for CI
-----------------------------
A clean-clone CI run with 8 cores busy took 32 to 34 minutes a corner for tran and 18 to 19 for
wake (design review R14). The run time follows the count of MOS, and 22 copies of the DAC
driver's hold logic (TRKD's delay, the hold NOR and its inverter, 10 MOS each) were a fifth of
them. phase_gen now builds the hold once, with a buffer of three stages for the 22 driver loads,
and each driver takes it as a port (pd_current at ff_hot falls from 3.27 µA to 2.61 µA, as the
copies no longer leak in power-down). The same 30 clock cycles of tran at tt took 252 s of
analysis against 312 s before, run side by side (19 % less; 10 117 time points against 10 028).
Break-before-make, counting a switch as on from 0.3 V of gate drive: at the start of a track the
input switches turn on 1.75 ns (ss_cold) and 0.93 ns (ff_hot) after the last reference or ground
switch is off, against 1.97 ns and 1.04 ns before; at its end the first reference or ground
switch turns on −0.09 ns and 0.47 ns after the input switches are off, against −0.31 ns and
0.36 ns before. The wake bench now enters power-down in the bit trials of the first
conversion instead of the second and holds it 30 cycles instead of 45; the 76 cycles after the
release, which give the settled code and the settled VCM, are kept: at ff_hot it gives the
figures of the longer bench on the same circuits (i_pd_ua 2.606, t_wake_ns 771.8, vcm_err_pct
0.197) in 24 430 accepted time points against 28 671. Estimated for CI with 8 cores busy, tran
takes about 27 minutes a corner and wake about 13, still over the 20 and 12 aimed at. KLU in place
of ngspice's sparse solver took more than twice the iterations; reltol=1e-3 took about 2.3 times fewer
time points but stopped with 'Timestep too small' in the bootstrap's isolbox diode.

Bootstrap well dragged under VSS at turn-on
-------------------------------------------
At turn-on enb fell with en, so xbottom_low let go of the well while GATE was still drawing its
charge from the boost capacitor. The well (the capacitor's bottom plate) went 70 mV under VSS and
GATE 30 to 40 mV under VSS: xcharge saw 1.123 V from gate to drain and the input switch of a bottom
plate floating near VREF 1.127 V from source to bulk at ss_cold. enb now follows en through about
150 ps of rc (rppd into cmim) at turn-on, which keeps the well on VSS until GATE has its charge,
and the rc is emptied at once at turn-off by two NMOS on trkb and PD. The clamp costs the boosted
gate 8 mV at ff_hot, where it still stands 18 mV above VIN + 0.85 VDD. At ss_cold xcharge is now
within the supply and the input switch's source to bulk 5.8 mV over it. The well's fall at
turn-off is set by enb's rise, and it cannot be both slower and later: a faster fall leaves GATE
more than VDD above the well, and a slower one keeps the input switches on longer (next note but
one). With the hold capacitor's 1.2 µm PMOS, GATE stands 1.106 V above the well for 0.5 ns when
power-down is entered mid-track at ss_cold (1.100 V before).

Bootstrap enable kicks, second attempt
--------------------------------------
The stress bench stood at -93.2 mV at ff_hot, -79.8 mV at ss_cold, -74.7 mV at tt and -66.4 mV at
ss_hot, set by logic nodes of the bootstrap kicked past a rail: enb pulled 80 mV under VSS at
ss_cold when en fell (enb is held only by the weak PMOS that sets the well's 1 ns fall) and
trkb_late pulled 93 mV under VSS at ff_hot by the gate charge of the enable NOR. The attempts, each
run on the stress bench at the corners named:

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Change
     - Headroom (mV)
     - What it taught
   * - cmim hold capacitor of about 40 fF on enb, its PMOS widened from 0.3 µm to 0.9 µm, 4 µm
       pull-down for trkb_late, and enb driven through the 150 ps rc both ways
     - -36.3 ff_hot, -67.1 ss_cold, -46.3 tt, -41.8 ss_hot
     - The rc also delayed the well's fall at turn-off by 0.7 ns, and the input switches then stayed
       on after the ground switches closed (1.147 V gate to bottom plate at ss_cold, next note).
   * - Hold capacitor, a 1.2 µm PMOS and the trkb_late pull-down, no rc
     - -39.4 ff_hot, -64.2 ss_cold, -52.2 tt, -44.5 ss_hot
     - The enb and trkb_late kicks fall to 30 mV or less; the well dip at turn-on remains.
   * - rc on enb's NMOS alone, emptied at turn-off by a PMOS diode
     - -51.2 ff_hot, -53.5 ss_cold, -50.4 tt, -41.4 ss_hot
     - enb floats for the rc's delay at turn-on and en's edge lifts it 50 mV over VDD; the diode
       stops a threshold above VSS and the input switches opened 0.15 ns later at ss_cold.
   * - rc on both of enb's devices, emptied by NMOS on trkb and PD (kept)
     - -35.9 ff_hot, -54.4 ss_cold, -42.0 tt, -42.0 ss_hot
     - What is left is en and the NOR's inner nodes: trkb or PD rising lifts them 35 to 55 mV over
       VDD through the channel charge of the NOR's PMOS stack while that stack turns off.

Putting trkb's PMOS at the supply end of the NOR's stack halved its kick in a replay of the
bootstrap alone, but left the middle node floating during conversions, and PD then lifted it
100 mV over VDD, so the order was kept. A pair of small inverters delaying enb's pull-down made
new weakly driven nodes that were kicked 100 mV. A logic node driven from a fast edge moves past
its rail by its Miller charge over its own capacitance: these kicks can be made smaller but not
zero with this logic, and the row stays unmet.

Input switches open only as the well falls at high input
--------------------------------------------------------
At turn-off X rises to VDD, but with VIN near VREF (1.0 V) and VDD at 1.08 V, xdischarge has only
VDD - VIN of gate drive and xconnect keeps VIN of source-to-gate voltage, so GATE stays near
VIN + VDD until the well falls on enb's 1 ns ramp. With VIN at 1.0 V the gate reaches VIN + 0.5 V
only 1.2 ns (ff_hot) to 2.6 ns (ss_hot) after the sampling edge, when the ground switches are
already closing: the bottom plates pull the input 70 to 110 mV down through its 100 Ω at every
corner (stress bench, before the changes above, and within 0.1 ns of that after them). The top
plates are open by then, so the sample holds. A mend needs either a longer hold in the reference
and ground switch drivers or a discharge path for GATE that does not rely on the well.

Comparator bench without an operating point at ss, -40 C, 1.32 V
----------------------------------------------------------------
Run once at the crossing of slow MOS, -40 C and 1.32 V (see the corner crossings), the comparator's
decision-time bench found no operating point: gmin and source stepping failed, the rppd of
comp_phases reported a wild iterate, and the transient stopped, so comp_tdec has no value there.
The other three crossings gave 2.5 to 3.4 ns. The bench now starts from power-up (``uic``, VDD
ramped in 1 ns) as the offset bench does, so it needs no operating point: the crossing gives
2.92 ns on the extracted core (``signoff sim sweeps/crossings.toml comp --corner ss_cold_high``),
and tt, ss_cold and ff_hot give the same decision times as before to 0.1 ps. That case is kept as
the own row comp_tdec_cold_high (ss_cold with VDD at 1.32 V). The noise estimate, taken from the
separate .noise analysis, moved with the change from 194 to 179 µV at ss_cold and from 323 to
382 µV at ff_hot (274 µV at tt, unchanged), although the noise copy of the core has its own
supply and bias. The .noise analysis finds its own operating point for that copy, a regenerative
latch held in integration, and the whole deck's start changed; why the estimate moves was not
looked into further, so it is read with that spread.

VCM over one percent low after release at the slow corners
-----------------------------------------------------------
The bias and VCM bench, run at the four corners of CI, put VCM 1.11 % (ss_cold) and 1.07 % (ss_hot)
under VDD/3 five cycles after power-down release, against the 1 % of vcm_release. The divider
alone settled 0.6 to 0.8 % low at every corner, from the drop across its stacked PMOS header, and
the wake leg, matched to it, had the same error. The bottom resistor of each leg is now 1.1 %
longer: VCM settles within 0.4 % of VDD/3 and is within 0.5 % of it at the first sampling edge, at
the corners of CI and at the crossings.

Stress headroom lost after the shared hold and the later ground switches
------------------------------------------------------------------------
With the hold built once in phase_gen and the ground switches' pull-up at 1 µm, the stress bench
gave -90.1 mV at tt, -120.2 mV at ss_cold, -135.5 mV at ss_hot and -77.6 mV at ff_hot, against
-42.0, -54.4, -42.0 and -35.9 mV with the bootstrap's mends alone. Two causes. At ss the bottom
plate of arm 8 on the N side rose to 1.20 V against its well on VSS (xcn.xin8 source to bulk),
because an arm switched from VREF to VSS now floats for over a nanosecond while the arms that rise
lift the top plate and, through it, the floating plate. At tt and ff_hot the enable NOR of the
bootstrap was kicked further (xen_nor_p3 gate to source, 1.29 V at tt): TRKD's driver, 2 µm and
4 µm for the 22 hold inputs it once drove, now drives only the two bootstraps and the shared hold,
so its edges are far faster. The ground switches' pull-up is now 0.75 µm long, and TRKD's driver
0.5 µm and 1 µm. Each alone, stress gave -74.3 mV at ss_hot and -92.7 mV at ss_cold (pull-up
only), and -50.4 mV at tt and -40.3 mV at ff_hot (both changes); with both, -55.3 mV at ss_cold
and -43.8 mV at ss_hot. tran with both changes gave the tt codes at ff_hot and at ss_cold
(51, 971, 182, 840, 314, 708, 445, 577), so the top-plate dips stay mended (``signoff sim
signoff/reecap.toml tran --corner ff_hot,ss_cold`` and ``stress --corner ...`` on these circuits).

Comparator noise estimate lost under a mismatch sample
------------------------------------------------------
The model bench's first run at tt with its five mismatch samples failed at sample 2: the .noise
estimate of the comparator came out at 0.43 V, and 239 µV at sample 1 against 274 µV without
mismatch. The estimate is taken at the operating point of a core held in its integration phase,
where the NMOS latch is balanced on an unstable point; a mismatch draw moves that point, and the
operating point lands on or near a latched state, where the gain from the input to the latch nodes
is lost. The noise deck now runs on the corner's models without the sample's mismatch libraries
(the offset search keeps them), so every sample gets the corner's estimate; the bench's range
check on the estimate (above zero, under 10 mV) stays.

No operating point for the array deck at ss_cold
------------------------------------------------
The model bench's array deck (both capacitor arrays, their top-plate leakage and the comparator on
the plates) ran out of its two minutes at ss_cold in three of five mismatch samples: gmin and
source stepping failed and ngspice fell back to a transient operating point that did not finish.
Without the comparator the operating point converged in under two seconds. The deck now holds the
comparator core alone on the plates, its reset and strobe inputs driven to their state between
decisions, in place of the whole comparator with its phase logic and latch; the core is all that
touches the plates, so the parasitic and the leakage it adds are the same.

Model codes one LSB outside the transistors' at +-0.9 V
-------------------------------------------------------
Without mismatch, the first model gave 50 and 972 for -0.9 and +0.9 V at tt, ss_hot and ff_hot,
where tran's transistors give 51 and 971: inside the 1 LSB of model_agreement, but not for the
right reasons. A whole-converter transient at tt, cut to two conversions at +0.9 V with the top
plates saved, showed the comparator deciding low at +0.365 mV, where its offset search puts the
flip at -0.07 mV, and the plates' difference moving by -1.4 to -2.0 mV within a nanosecond of each
clock edge. The integrating comparator kicks both plates, which float in the converter, and a
plate whose arms sit on VREF through the switches and the bench's undecoupled 200 ohm follows the
kick more than one whose arms sit on VSS; the offset search drives its inputs through 100 ohm and
does not see it. The model now adds a kick term by the two arrays' shares on VREF, from a block
simulation of the comparator on two floating arrays (-0.71 mV at tt for the arrays fully apart),
and gives 51 and 971 at tt, ss_hot and ff_hot (50 and 972 at ss_cold, where the kick is -0.30 mV).

make datasheet stopped on the model's end codes in CI
-----------------------------------------------------
The first clean-clone CI run with the model (85fb769) ended with every sign-off item as expected,
but ``make datasheet`` stopped on ``model_hist.csv``: the model bench writes the DNL and INL of the
end codes 0 and 1023 as empty cells, since a code density has no width for them, and the
generator read every cell as a number. The generator now reads empty DNL and INL cells as no
value, still fails on an empty hits cell, and its test runs write the end codes as the bench does.

State machine left SLEEP on the synchroniser's first flip-flop
--------------------------------------------------------------
Found while writing the controller's SDC (design review B4): PD's release passed two flip-flops on
CLK to pd_a, but the state register left SLEEP and raised WAKE on the first one (sync[0]), and every
register of sar_ctrl left reset with PD itself. A release close to a rising edge can leave the first
flip-flop undecided at that edge, and the next edge carried it into the state register and WAKE,
with no cycle to resolve; the other registers' reset release had no timing against CLK at all. The
two flip-flops are now a reset synchroniser: PD clears them at once, every other register is reset
by the second one's output, and only that output releases them, so SLEEP is left at the third rising
edge after the release instead of the second; pd_a still falls at the second, so the analog part is
out of power-down for one cycle before WAKE opens VCM's fast leg, every switch as in the boost
cycle. The first DRDY now comes at the 18th rising edge (wake_time 817.26 ns at tt, ``signoff sim
signoff/reecap.toml wake --corner tt``, one cycle over the 771.79 ns of the clean-clone CI run at
8197e88; wake_vcm 0.544 % against 0.546 %), tran's level changes and its stop moved one cycle later
(the same eight codes at tt, model_err_lsb 1), and the flow times the registers' reset release from
the synchroniser (recovery and removal met; removal is the worst hold path, 0.238 ns at the fast
corner). The RTL bench releases PD at ten times from half a cycle before to 2 ns after a rising
edge, and at the edge's own time taken at that edge and at the next, and checks every pin at each
edge up to the first DRDY; the controller before the fix fails 2797 of its pin checks.

Terminal-pair stress of the bootstrap, the switch gap and the input dip: the attempts
-------------------------------------------------------------------------------------
stress_headroom missed by -50.4 mV at tt, -55.3 at ss_cold, -43.8 at ss_hot and -40.3 at ff_hot at
a2346ce (clean-clone CI at fd2ad47 and a rerun at tt and ss_hot). The stress bench also gained two
rows for finding B1, switch_gap (the input switches off at least 0.2 ns before the first reference or
ground switch turns on, thresholds from diode-connected replicas of an input and a reference switch
in the bench) and input_dip (the input's move from its 100 ohm source from the sampling edge to 5 ns
after that switch, at most 5 mV), and gate_overdrive became a row. It also prints the lowest
top-plate level of each bit step at every corner. Each attempt below was run with ``signoff sim
signoff/reecap.toml stress --corner ...`` on the circuits as they then stood; headroom, switch gap
and input dip at each corner run.

What a row at 0 mV asks. Several devices sit at exactly the supply across a terminal pair at rest:
xcharge gate to source (GATE on VSS, its top plate on VDD) while off, and every CMOS gate's PMOS gate
to source or NMOS drain to source. Headroom can therefore be 0 at best, never 20 mV, and it is 0
only if no node of the bootstrap or the input switches is ever kicked outward past its rail, by any
amount. An inverter of 2 um and 1 um into 10 fF at tt, driven by an ideal source, overshoots its rail
by 36 mV with a 0.1 ns input edge, 13 mV at 0.3 ns, 3.7 mV at 1 ns and 1.2 mV at 3 ns (a deck of its
own, not kept): slower edges shrink the kicks but never end them.

1. Edges into the bootstrap slowed by an rc of 0.3 ns on TRK and PD (7.8 kohm into 40 fF), the
   enable NOR's stacked PMOS replaced by a pull-up from driven nodes (pdb, en_m), caps on trkb,
   trkb_late, en and trk_drive; in dac_driver, a falling arm's reference switch opened about 0.5 ns
   later (pull-down of 0.15/1 um into 3x3 um), so that it leaves VREF once the rising arms hold
   theirs; the shared hold in phase_gen delayed by an rc of 26 kohm into 150 fF. tt -204.8 mV,
   ss_hot -258.5 mV: with its reference switch open while arm 9 still rose, the N side's arm 8 was
   lifted to 1.40 V at tt (xcn.xin8 source to bulk). A reference switch on with about 1.3 kohm holds
   its 0.5 pF arm only within R C dV/dt, about 0.2 V for a top plate rising 0.25 V/ns. The
   bootstrap's own worst was -24.8 mV, its PD input kicked 24 mV under VSS through its 7.8 kohm by
   the gates it drives. Switch gap 9.2 and 15.5 ns; input dip 110.8 and 73.3 mV: with the hold
   delayed, the dip stood where the well falls, since xbottom_low pulled the well down while GATE,
   still on the boost capacitor near VIN = VREF, held xfollow on from VIN to the well.
2. dac_driver as before; xfollow's source behind a transmission gate (vin_f) that opens as soon as
   en falls, before the well is pulled down; the input rcs at 2.1 kohm into 150 fF; enb's cap 8x8 um;
   the hold's rc 13 kohm into 100 fF. tt -26.4 mV, where the input source was pulled 26 mV under VSS
   at VIN = 0 by the input switches' channel charge as GATE fell through 4 um in 50 ps (xiso_p
   source to bulk); ss_hot -44.1 mV (arm 8 lifted to 1.123 V while it floats between its switches,
   as before). Gap 6.5 and 11.7 ns, dip 26.4 and 14.4 mV.
3. xdischarge 1 um, enb's rise about 2.5 ns. tt -45.1 mV: vin_f, floating once the gate and xfollow
   are off, was kicked 45 mV under VSS by the bottom plates' edges, and GATE 27 mV under VSS through
   the weaker discharge; ss_hot -43.9 mV. Gap 5.6 and 10.4 ns, dip 14.4 and 7.8 mV.
4. vin_f held to the well while off; a 4 um hold on GATE turned on by X through an rc. tt -39.5 mV
   (en_fb, the gate's PMOS drive, kicked 39 mV under VSS by its 8 um PMOS), ss_hot -43.9 mV. Gap 5.6
   and 10.3 ns, dip 10.4 and 6.2 mV; gate_overdrive fell from 60.8 to 36.8 mV at tt, as the hold
   device held GATE against the boost capacitor at each track start before its rc let go.
5. en_fb driven by 2/4 um into 8x8 um and the gate's PMOS at 4 um; xdischarge 0.5 um; enb's rise
   about 5 ns through a 0.6/0.5 um PMOS. tt -14.0 mV, ss_hot -43.6 mV, ff_hot -20.3 mV (the hold's
   rc node kicked over VDD at track start); gap 4.6, 8.6, 4.4 ns; dip 5.7, 2.5, 9.1 mV; but
   gate_overdrive 0.5 mV at ff_hot (32.8 mV at tt).
6. The GATE hold removed, xdischarge back at 4 um; X raised over about 1 ns by a 0.3/0.5 um PMOS,
   then held at VDD by a 1 um PMOS once the delayed TRK (trk_rc) falls, and in power-down. tt
   -21.8 mV (X kicked 22 mV under VSS while weakly held), ss_hot -43.8 mV, ff_hot -17.0 mV; gap 4.8,
   8.9, 4.5 ns; dip 7.3, 4.4, 12.4 mV, since the weak PMOS edges are 2.5 times faster at ff_hot
   than at tt; gate_overdrive 48.5, 30.9 and 7.9 mV.
7. X's and enb's rises set by rppd into caps (17 kohm into 5x5 um, 31 kohm into 8x8 um) instead of
   weak PMOS, for edges that vary less over the corners. tt -36.3 mV: the PMOS drains behind the
   resistors float while off and were kicked 36 mV under VSS by their own gates; ss_cold
   -47.1 mV and ss_hot -43.9 mV (arm 8), ff_hot -17.0 mV; gap 4.3, 5.3, 9.0, 4.4 ns; dip 6.5,
   4.0, 3.8, 11.0 mV, as X's 5x5 um cap still rose within 0.5 ns at ff_hot through the 1 um PMOS.
8. Attempt 6 without X's strong second pull-up, which fought xx_start at each track start, and with
   a 5x5 um cap from X to the well in its place, xx_start 1 um. tt -23.2 mV (X still kicked 21 to
   23 mV under VSS at turn-off), ss_cold -45.6 mV and ss_hot -43.9 mV (arm 8, 1.126 V),
   ff_hot -21.1 mV; gap 4.6, 6.2, 8.7, 4.2 ns (every corner over 0.2 ns); dip 5.14, 3.09, 2.53,
   6.47 mV; gate_overdrive 47.9, 17.8, 31.0 and 6.8 mV. GATE stood 10 mV lower above the well at
   ff_hot than at a2346ce (1.133 against 1.143 V at VIN = VREF), which the eight attempts did not
   trace to one device; the boost capacitor went from 18x18 to 19x19 um for it.
9. The 19x19 um boost capacitor, X's pull-up at 0.3/1 um and enb's at 0.3/0.5 um, each about half
   as strong. tt -27.2 mV, ss_cold -44.8 mV, ff_hot -25.8 mV (X kicked 26 to 27 mV under VSS at
   turn-off, now more weakly held); gap 3.0, 3.6, 3.0 ns; dip 4.49, 2.49, 6.49 mV; gate_overdrive
   59.3, 27.2, 22.8 mV. The dip at ff_hot now came at the sampling edge itself: the top-plate
   switches' charge, passed through the arrays and the input switches, which are still on, into the
   100 ohm source.
10. The sampling edge (TOPSW) falls over about 0.5 ns, its buffer's NMOS 0.4 um in place of 1 um.
    tt -27.3 mV, ff_hot -25.8 mV; gap 3.0 and 3.0 ns; dip 3.20 and 3.87 mV; gate_overdrive 59.3 and
    22.8 mV. The top plate's distance from VCM 0.2 ns before the sampling edge's midpoint reads 1.4 mV
    at tt (0.002 mV before), since the slower edge has begun to open the top-plate switches there; it
    has no row. At the crossings (``make crossings``) the dip was 5.50 mV at ff_cold_wcs, where
    X rises fastest, and 4.5 mV at most elsewhere.
11. X's pull-up at 0.3/1.3 um (about 9 ns, 10 to 90 %). tt -32.0 mV, ss_cold -45.6 mV, ss_hot
    -43.8 mV, ff_hot -30.8 mV; at the crossings -33.7 (ss_cold_high), -44.7 (ff_hot_low), -44.0
    (ss_hot_bcs), -33.8 mV (ff_cold_wcs). Gap 2.6, 3.6, 5.1, 2.2 ns and 2.6, 2.6, 4.2, 1.8 ns;
    dip 2.7, 1.8, 1.3, 3.9 mV and 3.7, 2.3, 1.5, 4.7 mV; gate_overdrive 59.6, 26.6, 40.6, 22.7 mV
    and 83.4, 23.1, 45.6, 66.8 mV (``signoff sim signoff/reecap.toml stress --corner
    tt,ss_cold,ss_hot,ff_hot`` and ``signoff sim sweeps/crossings.toml stress --corner ...``).
    The worst device at tt, ff_hot and the high-supply crossings is xx_up, X kicked 31 to 34 mV
    under VSS at turn-off; at the low-supply ones, arm 8 as before. The circuits as they stand are
    attempt 11; tran with attempt 10's circuits gave the eight codes of tt at tt and ff_hot.

Where it stands. stress_headroom improves from -50 to -55 mV to -31 to -46 mV, and stays pending.
At ss_cold and ss_hot it is set by arm 8 of the N side, which floats between its reference and
ground switches while arm 9 rises (R18): holding it on VREF until arm 9 has risen lifted it further
(attempt 1), since a reference switch of about 1.3 kohm holds its 0.5 pF only within R C dV/dt, and
closing its ground switch earlier undoes the late ground close that keeps the top plates over VSS
(R13). Ordering the arms' edges so that a falling arm's plate stays within 80 mV of its rails at
ss (VDD 1.08 V against VREF 1.0 V) needs the rising arms' reference switches to turn on over about
5 ns, which was not tried. At tt and ff_hot the bootstrap's logic nodes are still kicked 13 to 23 mV
past a rail: each new device added to hold or slow one node became a node kicked in its turn, and
X, slowed for the input dip, is the worst of them. switch_gap, input_dip and gate_overdrive hold at
the four corners of CI and the four crossings (attempt 11).

CI over its CPU budget
----------------------
The last clean-clone CI run took 194 CPU-minutes against the 150 aimed at (design review R20).
Timed alone at tt, comp_offset's 40 samples took 15.9 CPU-minutes, as much as a corner of tran:
its 20 ps output step was also ngspice's largest internal step, 2000 points for each of a sample's
14 search steps, most of them in the 20 ns of power-up before the clock edge. The edge now comes at
15 ns, each step ends 12 ns after it, and the step is 100 ps: 5.6 CPU-minutes, sigma 1.2992 mV as
before. tran, wake and stress stay at about 130 CPU-minutes for four corners: their time is device
evaluation at the configuration's tolerances, and KLU, a higher iteration limit and a larger
largest step did not help (Runs outside CI, section "CPU time of the benches at tt"). wake now runs at
tran's relative tolerance of 3e-4 (8.2 against 13.0 minutes at tt, the same figures). The clean-clone
CI run of 7c2e69b took 32.7 minutes and 158.0 CPU-minutes on 8 cores, beside a run of the same commit
pinned to 2 cores (86.7 minutes, 147.3 CPU-minutes). Still open: tran, at 20 to 21 minutes a corner,
is the largest part.

Sine deck stopped with a quiet isolbox diode named
--------------------------------------------------
A whole-converter deck on a near-Nyquist sine, with tran's options (reltol 3e-4 over the
configuration's 1e-4, xtrtol 7), stopped at tt after 8.48 µs with "timestep too small" and named the
p-well to deep n-well diode (xdpwdnw) of the P bootstrap's isolbox, which stood reverse-biased by
VDD on a quiet well. At 1e-4 the same deck ran past that point. That deck was not kept, nor the
stop's exact time, and the sine bench as first written (24 conversions of 11 periods, 100 ps clock
edges) ran to its end at tt on the same circuits at both tolerances, with the same 24 codes, so the
stop was not reproduced.

The time points of those two runs show where the step collapses. After the first nanosecond, every
step under 0.1 ps lay 99 to 102 ps after the start of a rising clock edge, at the end of the 100 ps
edge: four such episodes at 3e-4, the shortest step 0.78 fs at 11.0001 µs, and eleven at 1e-4, the
shortest 2.1 fs. The controller's bridged outputs change 20 ps (10 ps of adc_bridge delay and 10 ps
of d_cosim delay) after the first accepted time point past the bridge's threshold, not after the
interpolated crossing, and with 100 ps edges that time point lay 74 to 100 ps into the edge. The
outputs' breakpoints therefore land on either side of the edge's end, and at 11.0001 µs one landed
9.7 fs before it. Nothing moved in the bootstrap then: its well stood at 3 µV and no node of it
moved by more than 0.3 µV over the episode.

A step that falls further ends the run, and ngspice then names the last device whose convergence
test failed, which need not be one that moved. Its diode test allows abstol (1 pA) plus reltol of
the current, and over a femtosecond step the isolbox's p-well junction of about 0.1 pF is a
conductance near 100 S, so a quiet well passes only if its voltage repeats to about 1e-14 V between
iterations. This reading of the test was not shown in a short deck: a bootstrap alone on the same
sine (phase_gen, one bootstrap, one cdac_half and its drivers) ran to its end at both tolerances, and
a quiet isolbox beside a source with attosecond edges did not stall. Neither the isolbox's model nor
a node without a DC path is the cause: the well carries the boost capacitor's bottom plate and is
held by xbottom_low or xfollow, and the diode's internal nodes that have no capacitance sit behind
its series resistance. The tolerance moves the time points, and with them how close the breakpoints
come, but 1e-4 gave more collapses than 3e-4, not fewer.

The sine bench's clock and PD edges are now 50 ps. A threshold is then crossed 35 ps into an edge,
and the controller's outputs change at least 55 ps after the edge starts, after its end. At tt and
3e-4 the shortest step after the first nanosecond is 0.15 ps (0.29 ps at ss_cold), the d_cosim
warning "XSPICE time is behind vtime" no longer appears (20 times with 100 ps edges), and the 24
codes at tt are those of the 100 ps deck at both tolerances. At 1e-4 two steps still fell to 16 and
28 fs, 56 and 59 ps into an edge where the outputs change, so the margin is wider but not without
limit. tran and wake keep their 100 ps edges, and with them the same hazard. The later stops on a moving input
came from another cause, which the next note records.

Moving input stopped by Newton retries
--------------------------------------
What failed. Whole-converter decks with tran's options (reltol 3e-4, xtrtol 7, 50 ps clock and PD
edges) and ngspice's largest step of 1 ns stopped with "Timestep too small" at ss_cold, every one
with a last step of 1.25e-21 s. Runs on the circuits of d9ece0a, each alone in its folder (``signoff
sim sweeps/crossings.toml BENCH --corner ss_cold``; the variants through the sine bench's
``--samples``, ``--cycles`` and ``--dbfs``):

- sine_tight (reltol 1e-4): stopped at 11.3882 µs, naming the P bootstrap's isolbox diode (dinner);
- the sine deck with 12 periods in 25 samples at -0.5 and at 0 dBFS, and with 10 in 21 at -0.5 and
  at -0.1 dBFS: stopped at 6.5128, 6.0128, 4.5128 and 3.2986 µs, naming the P bootstrap's isolbox
  diodes (dinner, dinrevl);
- the sine bench itself (11 in 24 at -0.5 dBFS, on d9ece0a and on ac7961b), at 0 and at -0.1 dBFS,
  and at tt, ss_hot and ff_hot, ran to its end, as did sine_tight at ss_hot;
- a short deck, now benches/dc_high.sp: the same converter at a dc input. At +0.90 V it stopped at
  0.5715 µs, at +0.905, +0.92, +0.96 and +0.98 V at 1.0256, 2.0128, 1.5128 and 2.5128 µs; at
  +0.895, +0.944 and +0.99 V it converted its 60 cycles. Each stop repeats to the same time point
  when the deck is run again.

Where. Every stop came at one of two events, after accepted steps of 0.2 to 0.6 ns that were
growing; in none of them did the step collapse before the stop (no accepted step under 5 ps in the
last 40 points, and the last one 0.23 to 0.60 ns). (A) 12.76 to 12.80 ns after the rising edge that ends a frame's track, with one
input at 0.95 to 0.995 V: the bootstrap's X, rising slowly through its weak pull-up, reaches the
threshold of xdischarge, which starts to discharge GATE and, through xconnect, the boost
capacitor's top plate. (B) 1.8 to 3.4 ns after CLK falls, as the comparator regenerates (at the
sine_tight stop the top plates stood 0.75 mV apart). Each event starts at the end of a slow ramp,
where the truncation control has let the step grow.

Cause. The step that reached into the event failed Newton's iteration; ngspice cut it by 8 and
retried, and every retry failed, down to its smallest step (1e-11 of the largest, 1e-20 s), whose
cut by 8 is the 1.25e-21 s of every stop. A retry at 1e-20 s that started from the last accepted
solution would hold every node with capacitance where it was and converge at once. These retries
did not start there: the kit's PSP MOSFETs and rppd resistors are OSDI models, and ngspice evaluates
an OSDI model at the previous Newton iterate (its OSDI load reads the previous solution vector),
also in the first iteration of a retried step, where its built-in diode starts from a prediction
out of its accepted states (ngspice's source of osdiload.c and dioload.c, read for this). The failed
attempt's iterates were wild: r3_cmc's warning "V(i1,c) voltage is greater than specified by vmax"
(its default vmax is 9.9e9 V) came for rppd resistors across the converter, in the comparator's
phases, both bootstraps and vcm_gen, in the logs of stopped runs. The device that ngspice names is
the last junction whose voltage limiting fired on those iterates: with the bootstrap's isolbox
taken out, the dc deck at +0.90 V stopped at 0.5132 µs, at event (A) where it had stopped at (B)
with it, naming a DAC driver's isolbox.

Not the cause, by what was run. The candidates named with the issue: breakpoint spacing (no
breakpoint lay near a stop, and the steps before were 0.2 to 0.6 ns); an event of the bridges or of
d_cosim (the controller's outputs change only after rising edges: at (A) no bridged signal changes,
and at (B) the comparator's crossing enters d_cosim without changing any output); the diode's inner
node without capacitance (taking the isolbox out moved the name, not the stop). Nor did these remove
it: reltol 1e-4 (sine_tight stopped); method=trap (the dc deck at +0.90 and +0.96 V stopped at 1.0127
and 1.1626 µs); KLU (the 10-in-21, -0.1 dBFS deck stopped at 6.51279 µs, at the same event as the
25-sample deck); 1000 Newton iterations in place of 100 (the same deck ran past 3.2986 µs and stopped
at 6.51279 µs; the dc deck at +0.96 V, whose time points were the same up to 0.7517 µs, stopped at
1.0128 µs). A 5 fF capacitor on the bootstrap's x_mid took away (A) at +0.92 and +0.96 V but not (B)
(+0.96 V stopped at 2.7517 µs, +0.98 V at 0.7534 µs).

Fix, in part. The largest step is 200 ps in the sine benches and dc_high, so that no step reaches
into one of these events from its slow start; the truncation control then resolves each event in
the short steps it takes in every cycle that never stopped. No tolerance changed. With it the four
stopped sine variants converted their whole records (96758, 96814, 81973 and 81968 time points; the
sine bench's 24-sample record took about 52000 at 1 ns), and the dc deck at +0.90, +0.905 and
+0.96 V its 60 cycles (20651, 20613 and 20655 points), in 548 to 560 s of CPU against 459 s for
the same deck at +0.944 V with 1 ns steps, run side by side. dc_high at ss_cold with a largest step
of 1 ns stops at 0.5715 µs (``signoff sim`` of the deck with ``0 200p`` taken out of its .tran line)
and with 200 ps converts its 60 cycles. The sine runs of ``make sine`` are in Runs outside CI.

tran, wake and lp keep 1 ns, and with it the hazard on inputs they do not convert. A clean-clone
CI run of 1c0bb4a, with 200 ps in all three, was stopped after 28 minutes: tran had taken 24.3
minutes at ss_hot (12.2 to 12.8 a corner in the last CI runs) and was still running at the other
corners, and wake had taken 17.2 to 18.8 minutes a corner (7.0 to 7.8), so CI would have passed its
150 CPU-minutes and likely its ceiling of 180. Open, and for the benches to solve: a bound on the
step that costs CI little, or a design whose events do not start after a slow ramp. What stays in
every case is ngspice's restart of OSDI models from a failed iterate: a step that fails Newton for
another reason would meet it again.

RTL bench waited hours of simulated time for a change of LP
-----------------------------------------------------------
The first RTL bench with LP scheduled each change of LP as a frame's start time plus a signed
offset in picoseconds. Verilog made the sum unsigned, as a ``time`` is, so an offset of -22727 ps
was zero-extended to 4.29 ms and every change came about 4.3 ms late: vvp ran for ten minutes
and 466,974 conversions before it was stopped. The bench now does its time arithmetic in
``longint`` and finishes in about 5 s (``make rtl-bench``).

LP and bias_off untimed by the flow
-----------------------------------
The controller's new ports came without constraints: OpenSTA's ``check_setup
-unconstrained_endpoints`` on the routed netlist listed bias_off and lp_sync[0]'s D input, and the
flow's slack rows could not see them. lp, which goes straight into two flip-flops of its own, now
has pd's input budget, and bias_off is one of the outputs to the analog part, at most 5 ns after
the rising edge. The next ``make flow`` left no endpoint unconstrained (setup 30.05 ns from lp,
4.26 ns to bias_off, the worse of the slow and fast corners in OpenSTA on the routed netlist).

Low-power VCM pulled by leakage at ff_hot
-----------------------------------------
vcm_gen's first low-power leg, a divider of 2.5 µA with an output switch to VCM, settled 1.25 %
under the main divider's VCM at ff_hot (an operating point of vcm_gen alone at each corner). Its
output resistance is 110k, so every nanoampere into or out of VCM moves it 0.1 mV, and at 125 °C
the switches off beside VCM leak tens of nanoamperes: the fast leg's 8 µm footer 49 nA out and its
header 23 nA in, the off divider's output switch 45 nA (0.5 µm long: sg13_lv's NMOS leaks more when
long, 3.5 nA/µm at 0.13 µm against 28 at 0.5 µm, at VDS 0.44 V). Each off switch beside VCM is now
a pair in series whose middle is held at the far rail while it is off, so that the device on
VCM's side stands at a gate-source voltage of -VCM or VDD - VCM; the power-down clamp is stacked.
The first holders, single 0.3 µm devices, themselves leaked 5 nA into the running divider's output
(0.074 % at ff_hot); they are now long and stacked. What remains is the fast header's drain
junction, 1 to 2 nA into VCM at 125 °C: vcm_lp_match is at most 0.030 % at the corners of CI
and 0.025 % at the crossings. The added control logic first raised vcm_gen's power-down current
at ff_hot from 56 to 119 nA; its PMOS are now 0.5 µm long and the dividers' headers six and three
deep, 63 nA (signoff sim bias_vcm, four corners).

VCM moved 4 mV at a change of LP
--------------------------------
With one divider for each range, each behind its own output switch, raising LP moved VCM by
4.2 mV at tt and 5.1 mV at ff_hot (bias_vcm, vcm_lp_kick_mv): the low-power divider, off until
then, charged the capacitance of its nine resistor units from VCM through its switch before its
header had charged it. Closing that switch about 30 ns late through a long-channel inverter left
2.9 mV, and the inverter's gate capacitance kicked the switch's gate to 1.6 V. The topology changed
instead: the low-power divider now runs whenever the block is awake and stays on VCM, and a second
divider of twice its current joins it while LP is low, both scaled copies of the former divider.
A change of LP now moves VCM 0.29 to 0.75 mV when LP rises and 0.91 to 0.98 mV when it falls at the
corners of CI (0.41 to 1.34 mV at the crossings).

Bias start-up read from a spike at the release
----------------------------------------------
bias_up took the first crossing of 95 % of the settled current after power-down release, and at
tt, ss_hot and ff_hot that crossing was a spike of the release edge 0.1 to 0.2 ns after it
(0.13 to 0.17 ns in the results), while the current entered its band about 6 ns after the
release at tt. The bench now takes the first time point after the last one outside the 5 % band,
and bias_restart the same after OFF's fall. The bench's diode now also carries the gate
capacitance of the comparator's two tail devices, which the bias cell charges at each start:
bias_up is 10.1 to 12.1 ns at the corners of CI, bias_restart 9.8 to 12.1 ns.

CI at 36 minutes once the low-power range was in
------------------------------------------------
The first clean-clone run of ``.ci/run`` with the low-power range (commit b3f0739, 8 cores, empty
HOME) was green but took 36.3 minutes and 177.2 CPU-minutes. Two waits made up the excess over tran's
slowest corner (20.3 minutes). signoff starts benches in the order of the rows that first name them,
and lp's rows stood after the stress rows, so the lp bench started 16 minutes in and ended 1.4
minutes after tran. The faults then took 11 minutes, nearly all of it the arm-9 fault's 20 model
runs, which signoff runs one after another, each with 25 to 32 s of block decks run in series. The
low-power rows now come first among the own rows, the model's block decks run in three groups side
by side (offset search and noise; the two kick decks; arrays, sampler and reference), which gives 11
to 12.6 s for the same decks and the same figures at tt, and the comparator core's sign-off runs
beside the converter's in ``.ci/run``. These change the wall time only, not the CPU time: the next
clean-clone run (35827dd) took 31.3 minutes and 185.8 CPU-minutes, the same decks 7 to 11 % slower
on the machine of that hour, so CPU time went past 180 CPU-minutes. tran then took the schedule of
design review R27, ten frames in place of sixteen, with the same transistor codes at every corner,
and the run at b900995 took 25.3 minutes and 138.1 CPU-minutes (Runs outside CI).

Power-down's sleep current and device stress stated beyond the circuit
----------------------------------------------------------------------
The README and the datasheet said that asleep the macro draws leakage only. The bias cell's
reference diode (xmdiode) stays on IBIAS in power-down, so the whole current of the source into
IBIAS keeps flowing; pd_current counts VDD alone and does not show it. The pending list's
stress_headroom row gave -45.6 mV at ss_cold as the worst figure and 0 mV as the best the row can
give, but the stress bench raises power-down only during a track and in the bit-5 trial of a
code-1023 conversion, where the top plates stand near VCM. Raised during the MSB trial of a
full-scale conversion, power-down lets the arm on VREF float while pd_late pulls its top plate
toward VCM, and the plate rises above the supply (design review R26). The texts had been written
from the benches' cases and from the supply's current alone. The README, the datasheet's generator
and the pending list now say that the source of IBIAS is to be gated off in power-down, that
pd_current's figure excludes IBIAS, and that power-down in the MSB trial is outside the stress
bench's cases and fails stress_headroom by far more than its figure. No circuit changed, and R26
stays open.
