# Sequencer stalled ngspice through d_cosim

**Symptom.** A bench with the sequencer in d_cosim made no progress past the
initial transient solution, with ngspice at full CPU.

**Cause.** The wrapper had one 101-bit output port. d_cosim with Icarus stalls
on a port wider than 32 bits whose width is no multiple of 32, and a 96-bit port
did not pass its upper bits.

**Fix.** The wrapper's outputs are cut into words of at most 32 bits, in the
same bit order. The bridges and d_cosim itself also default to 1 ns delays,
which moved every sequencer output 2 ns late; both are set to 10 ps.
