* strand-scout driving-point view: @CELL@, @LABEL@
* One .op at a DC state. Every device prints the BSIM4 operating-point values that load its
* terminals and decide whether its channel conducts.
* A pin the state gives a level is held by a source at that level, as the AC run holds the pin
* it drives. This is what gives a three-state output with its driver off its DC path.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
@SOURCES@
XDUT @PORTNODES@ @CELL@
.control
set norefvalue
@JOBS@
quit
.endc
.end
