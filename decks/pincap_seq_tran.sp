* strand-scout pin capacitance with the stored value: @CELL@, @LABEL@
* Pin capacitance is the charge from the input's source over a full swing, divided by the
* swing, in each side state and stored value. Each swing starts at the clock level of this deck,
* whose storage nodes .nodeset puts at the stored value in every transient's operating point.
* Each job reads the output at t=0 to show that the stored value was taken. Outputs are unloaded.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
@SUPPLIES@
@INPUTS@
XDUT @PORTNODES@ @CELL@
@NODESETS@
.control
set norefvalue
save @SAVES@
@JOBS@
quit
.endc
.end
