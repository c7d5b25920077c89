* strand states_op @CELL@: DC levels of every input vector, outputs pulled to VDD then to ground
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
