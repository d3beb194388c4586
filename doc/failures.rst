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
The other three crossings gave 2.5 to 3.4 ns. Not mended yet.

VCM over one percent low after release at the slow corners
-----------------------------------------------------------
The bias and VCM bench, run at the four corners of CI, put VCM 1.11 % (ss_cold) and 1.07 % (ss_hot)
under VDD/3 five cycles after power-down release, against the 1 % of vcm_release. The divider
alone settled 0.6 to 0.8 % low at every corner, from the drop across its stacked PMOS header, and
the wake leg, matched to it, had the same error. The bottom resistor of each leg is now 1.1 %
longer: VCM settles within 0.4 % of VDD/3 and is within 0.5 % of it at the first sampling edge, at
the corners of CI and at the crossings.
