.. Made-up crossings table for the datasheet tests, in the form that
   make crossings writes.

Crossing corners
================

The sp, p1db and pulse benches were run at 36 crossings that no locked corner
covers.

The table gives each row's worst figure over the crossings and where it fell.

====  ===========  ============  ================  ===
Row   Limit        Worst figure  Crossing          Met
====  ===========  ============  ================  ===
gain  at least 10  11.5 dB       x_ss_high_162_85  yes
nf    at most 5    5.5 dB        x_ff_high_162_85  no
====  ===========  ============  ================  ===

These crossings missed a binding row:

- x_ff_high_162_85: nf 5.5 dB

Stretch rows, printed and gating nothing:

==========  =========  ============  ================  ===
Row         Limit      Worst figure  Crossing          Met
==========  =========  ============  ================  ===
nf_stretch  at most 4  5.5 dB        x_ff_high_162_85  no
==========  =========  ============  ================  ===
