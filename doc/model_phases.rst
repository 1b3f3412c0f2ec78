Licora model wake-up over the enable phase
==========================================

.. This file is written by make model-phases (benches/model_phases.py). Do not edit it.

The real-number model wakes the regulator with the sequencer RTL in Icarus,
with en placed at 25 phases 4 ns apart across one 100 ns clock period from
3.03 us, into 240 Ohm. Every figure below comes from the model, with the
parameters that the model bench fitted from the schematic block decks (the
core extracted) at each corner, in the run of ``make model-phases`` on commit
f1b510b. Wake-up is timed from en to VOUT within 2% of its final value, as the
transistor wake-up bench times it. The synchroniser takes en at the next
rising clock edge, so the wake-up moves by one clock period over the phases.

1 Summary
---------

The following table gives the spread of the wake-up over the phases, and the
transistor wake-up of the same model bench run at the fixture's own phase.

=========  ==========  ==========  ==========  =============
Corner     Shortest    Longest     Spread      Transistors
=========  ==========  ==========  ==========  =============
typ         3.215 us    3.311 us    0.096 us    3.127 us
slow_cold   3.545 us    3.641 us    0.096 us    3.516 us
fast_hot    3.007 us    3.103 us    0.096 us    2.828 us
=========  ==========  ==========  ==========  =============

2 typ
-----

The following table gives the model's wake-up at typ for each phase of en
after 3.03 us.

=========  ==========  ==========  ==========
en phase   ss_run      wake-up     ready
=========  ==========  ==========  ==========
  0.0 ns    0.520 us    3.231 us    4.120 us
  4.0 ns    0.516 us    3.227 us    4.116 us
  8.0 ns    0.512 us    3.223 us    4.112 us
 12.0 ns    0.508 us    3.219 us    4.108 us
 16.0 ns    0.504 us    3.215 us    4.104 us
 20.0 ns    0.600 us    3.311 us    4.200 us
 24.0 ns    0.596 us    3.307 us    4.196 us
 28.0 ns    0.592 us    3.303 us    4.192 us
 32.0 ns    0.588 us    3.299 us    4.188 us
 36.0 ns    0.584 us    3.295 us    4.184 us
 40.0 ns    0.580 us    3.291 us    4.180 us
 44.0 ns    0.576 us    3.287 us    4.176 us
 48.0 ns    0.572 us    3.283 us    4.172 us
 52.0 ns    0.568 us    3.279 us    4.168 us
 56.0 ns    0.564 us    3.275 us    4.164 us
 60.0 ns    0.560 us    3.271 us    4.160 us
 64.0 ns    0.556 us    3.267 us    4.156 us
 68.0 ns    0.552 us    3.263 us    4.152 us
 72.0 ns    0.548 us    3.259 us    4.148 us
 76.0 ns    0.544 us    3.255 us    4.144 us
 80.0 ns    0.540 us    3.251 us    4.140 us
 84.0 ns    0.536 us    3.247 us    4.136 us
 88.0 ns    0.532 us    3.243 us    4.132 us
 92.0 ns    0.528 us    3.239 us    4.128 us
 96.0 ns    0.524 us    3.235 us    4.124 us
=========  ==========  ==========  ==========

3 slow_cold
-----------

The following table gives the model's wake-up at slow_cold for each phase of
en after 3.03 us.

=========  ==========  ==========  ==========
en phase   ss_run      wake-up     ready
=========  ==========  ==========  ==========
  0.0 ns    0.520 us    3.561 us    4.320 us
  4.0 ns    0.516 us    3.557 us    4.316 us
  8.0 ns    0.512 us    3.553 us    4.312 us
 12.0 ns    0.508 us    3.549 us    4.308 us
 16.0 ns    0.504 us    3.545 us    4.304 us
 20.0 ns    0.600 us    3.641 us    4.400 us
 24.0 ns    0.596 us    3.637 us    4.396 us
 28.0 ns    0.592 us    3.633 us    4.392 us
 32.0 ns    0.588 us    3.629 us    4.388 us
 36.0 ns    0.584 us    3.625 us    4.384 us
 40.0 ns    0.580 us    3.621 us    4.380 us
 44.0 ns    0.576 us    3.617 us    4.376 us
 48.0 ns    0.572 us    3.613 us    4.372 us
 52.0 ns    0.568 us    3.609 us    4.368 us
 56.0 ns    0.564 us    3.605 us    4.364 us
 60.0 ns    0.560 us    3.601 us    4.360 us
 64.0 ns    0.556 us    3.597 us    4.356 us
 68.0 ns    0.552 us    3.593 us    4.352 us
 72.0 ns    0.548 us    3.589 us    4.348 us
 76.0 ns    0.544 us    3.585 us    4.344 us
 80.0 ns    0.540 us    3.581 us    4.340 us
 84.0 ns    0.536 us    3.577 us    4.336 us
 88.0 ns    0.532 us    3.573 us    4.332 us
 92.0 ns    0.528 us    3.569 us    4.328 us
 96.0 ns    0.524 us    3.565 us    4.324 us
=========  ==========  ==========  ==========

4 fast_hot
----------

The following table gives the model's wake-up at fast_hot for each phase of en
after 3.03 us.

=========  ==========  ==========  ==========
en phase   ss_run      wake-up     ready
=========  ==========  ==========  ==========
  0.0 ns    0.520 us    3.023 us    4.020 us
  4.0 ns    0.516 us    3.019 us    4.016 us
  8.0 ns    0.512 us    3.015 us    4.012 us
 12.0 ns    0.508 us    3.011 us    4.008 us
 16.0 ns    0.504 us    3.007 us    4.004 us
 20.0 ns    0.600 us    3.103 us    4.100 us
 24.0 ns    0.596 us    3.099 us    4.096 us
 28.0 ns    0.592 us    3.095 us    4.092 us
 32.0 ns    0.588 us    3.091 us    4.088 us
 36.0 ns    0.584 us    3.087 us    4.084 us
 40.0 ns    0.580 us    3.083 us    4.080 us
 44.0 ns    0.576 us    3.079 us    4.076 us
 48.0 ns    0.572 us    3.075 us    4.072 us
 52.0 ns    0.568 us    3.071 us    4.068 us
 56.0 ns    0.564 us    3.067 us    4.064 us
 60.0 ns    0.560 us    3.063 us    4.060 us
 64.0 ns    0.556 us    3.059 us    4.056 us
 68.0 ns    0.552 us    3.055 us    4.052 us
 72.0 ns    0.548 us    3.051 us    4.048 us
 76.0 ns    0.544 us    3.047 us    4.044 us
 80.0 ns    0.540 us    3.043 us    4.040 us
 84.0 ns    0.536 us    3.039 us    4.036 us
 88.0 ns    0.532 us    3.035 us    4.032 us
 92.0 ns    0.528 us    3.031 us    4.028 us
 96.0 ns    0.524 us    3.027 us    4.024 us
=========  ==========  ==========  ==========

