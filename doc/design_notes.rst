.. ----------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
LIEDA design notes
=========================

Each note below records one failure met while building the macro, its cause
and the fix that the sources now carry.

1. Controller link
==================

1.1 Two Verilator libraries ran one model
-----------------------------------------

With both controller halves in one deck, the select half raised bias_en
while reset was still held, and no error was printed. d_cosim opens every
library with RTLD_GLOBAL, and every vlnggen library exports the same model
symbols, so the second library ran the first library's code. Each library
is now built with hidden symbols and exports only its set-up entry
(scripts/cosim_export.h), and both halves match the decode table.

1.2 Equal irreversible numbers crash ngspice
--------------------------------------------

Two d_cosim instances with the default irreversible value made ngspice
exit with a segmentation fault. The two halves now use 1 and 2. The shim
also keeps its state in static memory, so a deck can hold only one lieda.
The wake bench therefore wakes one macro twice (code 1023, then code 0)
instead of holding two macros.

2. Benches
==========

2.1 Measures computed from measures fail in decks with a control block
----------------------------------------------------------------------

In a deck whose .control block calls run, ngspice evaluates every .meas
twice, and a ".meas ... param=" line fails the second time. A failed
measure voids the figure, so the decks that compute a figure from another
measure (active, sleep) have no control block, and the decks that need one
(sine, wake) only measure edge times there. ngspice also refuses a measure
result inside a later measure's from or to, so window edges come from
parameters of the stimulus.
