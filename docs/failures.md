# Design failures

Each failure met while building reecap, with its cause and the fix now in place.

## Controller outputs above bit 31 read wrong through d_cosim
With one 35-bit output vector, the bridged trk node carried dout bit 2. ngspice's Verilator shim
tests each bit of a port with a plain integer shift, so bits 31 and up of a wide port read other bits.
The wrapper now has one input vector and two output vectors of 24 bits or fewer, and `make cosim`
fails if Verilator's port order ever differs from the order the top subcircuit assumes.

## d_cosim library built under an empty name
vlnggen names its output after a `.v` source, so a build from SystemVerilog files wrote a library
named `.so`. The build renames it to build/cosim/sar_ctrl_cosim.so.

## Raw reader accepted damaged files
An ASCII raw file cut inside its last number was read without error, a garbled variable count raised
a plain ValueError, and plots of zero points and non-finite complex values were accepted. The reader
now rejects all four, and tests/test_raw.py covers each.

## RTL bench edge cases
The RTL bench first took an input before PD had ever been asserted, when the controller's registers
were still unknown, and it sampled DRDY at the clock edge that changes it. It now starts only after
the first PD pulse and samples 1 ps after each edge. Icarus's `$isunknown` on a concatenation
misfired, so the unknown-output check reduces the outputs with XOR and compares against x.

## Bootstrap delay nodes kicked past the rails
The stress bench at tt found 1.83 V across the drain and source of the second delay inverter of the
bootstrap's enable path. The delay was two inverters of 1 µm channel length, and the gate charge of
the 4 µm PMOS in the enable NOR pulled their weakly driven output 0.63 V below VSS when the enable
fell. The delay is now an inverter into 13 kΩ of rppd and 100 fF of cap_cmim, followed by an
inverter of 1 µm and 2 µm that holds trkb_late against the NOR's gate charge.

## Stress bench started from an unreal state
From the all-zero state of `uic` with PD low, the first track found the top plates near 1 V, and
the floating bottom plates of the dummy arm were pushed 0.39 V below VSS while the reference and
ground switches had opened and the input switch had not yet closed. A converter that has run leaves
its top plates within an LSB or so of VCM, and the macro starts in power-down. The bench now holds
PD high for its first 30 ns.

## N arms jumped to VREF under floating top plates after power-down
With bn the plain complement of b, the controller's cleared register put every N arm on VREF as soon
as power-down was released, while the top-plate switches were open. The top plate rose to about
1 V, and at the first track the top-plate switch pulled it back to VCM while the reference and
ground switches had already opened, dragging the dummy's bottom plate 0.33 V below VSS (stress
bench at tt). bn now stays low from power-down until the first trial, so both sides' bottom plates
stay on VSS until the first track, and the RTL bench checks bn against that rule.

## Top plates unsettled after a full-scale step at ss_cold
tran at ss_cold gave a first code 2 LSB from the DC code after each near-full-scale step (row
step_recovery), and the stress bench left 5.3 mV on the P top plate at the sampling edge after its
1 V step. The step lifts the top plate about 1 V above VCM, where the 2 µm NMOS top-plate switch
only slews at its 0.72 V gate drive, and its linear time constant near VCM was 6.5 ns. A PMOS top-plate
switch in parallel now pulls a top plate that stands above VCM. With the 2 µm NMOS kept, the PMOS
alone still left a first code 2 LSB off at ss_cold, so the NMOS was made faster too (next note).

## Top-plate switch leakage at ff_hot
A single 4 µm NMOS top-plate switch settled the step at ss_cold (0.03 mV left at the sampling edge)
but moved the end codes of tran by 1 LSB at ff_hot, to 2.375 LSB against the 2 LSB of adc_codes.
During the first trials of a near-full-scale input, one top plate sits near VSS, where the switch
has no negative gate drive and leaks at 125 C. The NMOS is now two 8 µm devices in series: they
settle like one 4 µm device (0.18 mV left at the sampling edge at ss_cold, first codes equal to the
DC codes at every corner), and at ff_hot the end codes are back where the 2 µm switch left them.

## Input-switch gate over VDD above its well at power-down
Power-down entered mid-track at ss_cold put 1.196 V from gate to bulk on every input switch
(stress bench). The well fell in about 0.3 ns through the 8 µm pull-down, while GATE followed it
through the boost capacitor and xconnect about 0.2 V behind. A stronger X pull-up and discharge
switch gave only 1.183 V, since the discharge switch has no gate drive while the well is still
near VIN. Those two were put back, and the well's pull-down is now driven by a weak inverter, so it
turns on over about 1 ns. The input switches' gate-to-bulk voltage is now 20 mV over the supply
at ss_cold and under it at the other corners.

## Logic nodes of the bootstrap kicked past the rails
After the fixes above, the largest terminal-pair voltage in the stress bench still comes from
nodes that the enable's edges kick past a rail for a few tens of picoseconds: trkb_late and X of
the bootstrap (X dips about 0.15 V under the well while the boosted top plate is still high, so
xconnect sees 1.16 V at ss_cold), and a bottom plate held on VREF that the first track start lifts
0.1 V, against a well on VSS. At ss the reference is only 80 mV under the supply. The row
stress_headroom stays unmet and pending, with its figure.
