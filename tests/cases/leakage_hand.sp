* strand-scout test: @CELL@, state @WHEN@, currents of single transistors
* The second simulation of tests/leakage.test: the cell's transistors are written flat, each
* terminal on node @NODE@ reaching it through its own 0 V source, so the current into every
* transistor from @NODE@ is measured. gmin as in decks/leakage_op.sp.
@MODELCARD@
.temp @TEMP@
.option gmin=1e-15
.option noinit
@DEVICES@
@AMMETERS@
@SOURCES@
.control
set norefvalue
save @SAVES@
op
@ECHOS@
destroy all
quit
.endc
.end
