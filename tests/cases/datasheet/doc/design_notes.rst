==========================
demo design notes (made up)
==========================

2 Something else
================

Not quoted.

3 Mismatch
==========

The made-up sp bench was run with 300 samples at tt
(``make mismatch``). Gain has a sigma of 0.5 dB.

Not quoted either.
