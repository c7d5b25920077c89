* strand-scout driving-point admittance: @CELL@, @LABEL@
* Y of one pin at a DC state from an AC run at one frequency. A held pin takes the AC volt on
* its own source. A pin left to settle takes an AC ampere from a current source of no DC value.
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
