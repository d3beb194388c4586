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
