* strand-scout pin capacitance: @CELL@, @LABEL@
* Charge delivered by the input's source over a full swing, divided by the swing, rise and fall
* apart, in each side state (architecture, section 3). Outputs are loaded by nothing.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
@SUPPLIES@
@INPUTS@
XDUT @PORTNODES@ @CELL@
.control
set norefvalue
save @SAVES@
@JOBS@
quit
.endc
.end
