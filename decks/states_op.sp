* strand-scout logic states: @CELL@
* Each input vector is solved twice, the outputs pulled to VDD and then to ground.
@MODELCARD@
.temp @TEMP@
@SUBCKT@
Xdut @PORTS@ @CELL@
@SOURCES@
.option noinit
.control
set norefvalue
@JOBS@
quit
.endc
.end
