* Time-step guide for the strobe windows

* breakpoint every nanosecond from 8 to 40 ns after every clock edge
* The source drives a node of its own and needs period and firstclock from the deck. Without it
* the step grew to about 1 ns over the quiet part of a phase, and the first step into a strobe
* then failed with a too small time step at the cold corners. The window runs on to 40 ns, over
* the DAC's connection to the references, because with a window ending at 30 ns the
* comparator_array_hold deck stopped on vrefp at slow_hot, 34 ns after a clock edge.
vguide guide 0 pwl(0 0 8n 0.0 9n 0.1 10n 0.0 11n 0.1 12n 0.0 13n 0.1 14n 0.0 15n 0.1 16n 0.0 17n 0.1 18n 0.0 19n 0.1 20n 0.0 21n 0.1 22n 0.0 23n 0.1 24n 0.0 25n 0.1 26n 0.0 27n 0.1 28n 0.0 29n 0.1 30n 0.0 31n 0.1 32n 0.0 33n 0.1 34n 0.0 35n 0.1 36n 0.0 37n 0.1 38n 0.0 39n 0.1 40n 0.0 {period/2} 0 r=0 td={firstclock-0.5n})
