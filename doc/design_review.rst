Second review of the plan: cases that held
==========================================

1. With n = 2 and E0 near 0.15 eV the flag cannot trip within a shelf life: acc[63:48] needs 2^48, and cnt^2 at
   70 C is about 4.9e8 a window. Rule for the logic (not built yet): for n = 2 form cnt^2 x 2^21 before the
   ashift, so both powers use one accumulator and threshold range. Listed in signoff/pending.
2. A wclk pulse shorter than an oscillator period was missed by a level synchroniser. Fixed in rtl/nosh_counter.sv:
   a toggle flop on wclk's rising edge, synchronised into the osc domain, every change a window edge; the counter's
   bench (rtl/tb/tb_nosh_counter.sv) has 2 ns wclk pulses against a 1 us oscillator.
3. The f/I_OUT drift budget (5 %) is 8 % of E0 at 0.05 eV. The ring's stage now turns at a point that does not enter
   the period (5 C vdda / I_OUT); project rows track_005 and track_010 fit E0 from f at 0.05 and 0.10 eV within
   10 %. They stand in signoff/pending until the whole-chain transient runs (docs/design-notes.md N1).
