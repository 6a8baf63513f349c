Second review of the plan: cases that held
==========================================

1. With n = 2 and E0 near 0.15 eV the flag cannot trip within a shelf life: acc[63:48] needs 2^48, and cnt^2 at
   70 C is about 4.9e8 a window. Rule for the logic (not built yet): for n = 2 form cnt^2 x 2^21 before the
   ashift, so both powers use one accumulator and threshold range. Listed in signoff/pending.
2. A wclk pulse shorter than an oscillator period was missed by a level synchroniser. Fixed in rtl/nosh_counter.sv:
   a toggle flop on wclk's rising edge, synchronised into the osc domain, every change a window edge; the counter's
   bench (rtl/tb/tb_nosh_counter.sv) has 2 ns wclk pulses against a 1 us oscillator.
3. The f/I_OUT drift budget (5 %) is 8 % of E0 at 0.05 eV. Project rows track_005 and track_010 fit E0 from f at
   0.05 and 0.10 eV within 10 %. They first measured f/I_OUT drifting 16.3 / 12.5 / 5.5 % over -20..70 C and E0
   from f -10.1 % off at 0.05 eV: each ring sink, one 1/10 device, ran at about 3 I_OUT against its 0.5/10 bias
   diode instead of 2 I_OUT. Sinks made of the diode's own unit bring the ring's drift to 0.5 %, and E0 from f to
   +0.95 % (0.05 eV), -0.32 % (0.10 eV) and +0.22 % (0.15 eV) at typical (docs/design-notes.md N5).
