# Idle switch drain above the lv rating at ff_hot

**Symptom.** With the first steering-cell sizes (2 um output-cascode fingers,
keep-alive sink near 1/14 of the cell current) the idle switch drain of a
16-LSB cell reached 1.37 V at ff_hot in the stack operating point. Widening
the cascode to 6 um a finger with a sink of 1/10 brought the static level to
1.329 V (stack_op at ff_hot), but the step bench read 1.42 V at ff_hot while
the cells switched (1.24 V at tt, 1.04 V at ss_cold).

**Cause.** Two effects add. The static level is VBOC less the idle cascode's
VGS at the keep-alive current, which sat 114 mV above the conducting drain
at ff_hot, because the conducting cascode carried eleven times the idle one's
current in moderate inversion. On top of that, the driver's rising gate leads
the falling one, so it couples through the switch's gate-drain overlap into
the drain that is still idle, before the pair turns over: 68 mV at ff_hot in
cell_switch, one cell on its real driver (1.400 V against a static 1.332 V).
With all 19 cells switching, VBOC itself rose by 49 mV and the drain reached
1.419 V, the step bench's figure (a deck of the 19 switched cells on their
real drivers at ff_hot, not kept among the benches).

**Fix.** Three changes were made in turn. The table gives cell_switch at
ff_hot, each figure moved to a switch margin of 0.105 V (a change of VBOC
moves both drains alike):

| Change | Idle drain, transient | Static | Kick |
|---|---|---|---|
| first-cut cell | 1.403 V | 1.333 V | 70 mV |
| keep-alive 2/10 | 1.370 V | 1.312 V | 57 mV |
| and output cascode 18 um a finger (L 0.5 um) | 1.325 V | 1.289 V | 36 mV |
| keep-alive 3/10, cascode 18 um, 75 fF on each drain | 1.301 V | 1.277 V | 24 mV |

The wider cascode puts both sides nearer weak inversion, which shrinks the
static difference and adds capacitance under the kick. The MIM reservoir
divides the kick further. A longer cascode (L 1 um) cut the drain by 20 mV
through less DIBL but slowed the single-cell settling from 0.8 to 1.4 ns, and
10 pF more on VBOC took only 16 mV off the 19-cell peak while its start-up
charge would have taken about 2 us at the 10 uA of its branch, so neither was
kept.

With the final cell the idle drain reads 1.124, 0.933 and 1.300 V at tt,
ss_cold and ff_hot in cell_switch (row idle_drain_switching) and 1.305 V at
ff_hot in the 19-cell deck. The static level of stack_op is at most
1.274 V over the supply crossings. The switch margin stays at 0.104 V or
more. The keep-alive sinks now draw 0.6 of the 2.72 mA of all cells, about
1.1 mA from VDDA (3.6 mW at tt) more than the first cut, by hand from the
sink ratios.
