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
