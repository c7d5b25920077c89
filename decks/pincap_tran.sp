* strand-scout pin capacitance: @CELL@, @LABEL@
* Pin capacitance is the charge from the input's source over a full swing, divided by the
* swing, for rise and fall in each side state. Outputs are unloaded.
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
