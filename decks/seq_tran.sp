* strand-scout sequential behaviour: @CELL@, @LABEL@
* Each job is one sequence of seven phases on the input sources, a transient from the DC
* operating point of its first phase, with every driven node read at the end of each phase.
* Outputs are unloaded.
@MODELCARD@
.temp @TEMP@
@SUBCKT@
Xdut @PORTS@ @CELL@
@SOURCES@
.option noinit
.control
set norefvalue
save @SAVES@
@JOBS@
quit
.endc
.end
