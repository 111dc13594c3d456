# Sink OTA input pair in triode at ff_hot

With the input pair's well tied to its tail, the pair of bits 0 to 4 was in triode at ff_hot. Its source-drain voltage was 58 mV against a saturation voltage of 103 mV (sink_loop, ff_hot). Those loops fell to 0.53 MHz, and bit 0 showed 5.9 mV of offset, which gave a DNL of -0.58 LSB (sink_dc, ff_hot).

The check against ss_cold alone missed it. At ff_hot the long NMOS loads keep a large Vgs while the weakly inverted PMOS pair has a small Vsg, and vref_sink falls to 176 mV with low resistance. The pair's drains then sit above its gate plus |Vtp|.

The input wells now go to avdd. Body effect raises |Vtp| by about 0.3 V, which restores the margin. sink_dc prints the source-drain voltage of the sensing input device of bits 0 and 7 at every corner.
