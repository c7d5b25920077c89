* strand-scout test: @CELL@, state @WHEN@, currents of single transistors
* flat transistors, each terminal on @NODE@ through its own 0 V source
* gmin is the leakage stage's own, so both simulations see the same shunts.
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
