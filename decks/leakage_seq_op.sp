* strand-scout sequential leakage: @CELL@, @LABEL@
* One .op per state of the data inputs with the clock held at one level and the stored value
* fixed. A .nodeset on each storage node of that clock level sets the stored value, and it acts
* on every op after an alter, so jobs change the data sources by alter only.
* Every port but the outputs has its own source, so the power is the sum of V*I over them.
* Each job also reads the output and the storage nodes, which shows a state that lost its value.
* Set gmin to 1e-15 S, as for the combinational cells.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option gmin=1e-15
.option noinit
@SOURCES@
XDUT @PORTNODES@ @CELL@
@NODESETS@
.control
set norefvalue
save @SAVES@
@JOBS@
quit
.endc
.end
