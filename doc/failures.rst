Design failures
===============

Each entry is a failure met while building mootrim, with its cause and the
fix that was made.

Calibration logic and co-simulation
-----------------------------------

``vlnggen`` took the Verilator options
   ``ngspice vlnggen --top-module ...`` failed because ngspice parsed the
   options itself. A ``--`` now ends ngspice's own options.

Library built as a hidden ``.so``
   vlnggen names its output after a ``.v`` source, so the SystemVerilog
   build came out as ``.so``. The Makefile renames it.

Failed builds passed
   ngspice exits 0 when Verilator fails. The Makefile checks that the library
   exists instead of trusting the exit code.

Reset ignored in Verilator
   With ``rst_n`` low from time 0 Verilator saw no falling edge, so ``dac``
   read 0 instead of 32. The library is built with ``--x-initial-edge``.

1 ns output delay in d_cosim
   d_cosim has a 1 ns output delay of its own, apart from the bridges. Every
   ``d_cosim`` model sets ``delay=10p``.

``$isunknown`` in Icarus 13
   It returned 1 for fully known values. The testbench compares the
   reduction XOR against ``1'bx`` instead.

No reset edge in Icarus
   A ``rst_n`` that starts at 0 gives no falling edge, so the outputs stayed
   unknown. The testbench starts ``rst_n`` unknown, so the first reset is a
   real edge.

Measurement code
----------------

Delays mixed from two codes
   The first window rule kept the last four input edges of each window, but
   at code 127 the line delay is about 2.1 periods, so an edge launched late
   in the window leaves after the next code change and reads both codes.
   ``window_delays`` now keeps only edges that enter and leave inside the
   window.
