* strand-scout clock-to-output transients: @CELL@, @LABEL@
* Each job is one clock edge, a transient from the DC operating point with the clock at its
* level before the edge and the data at its vector. .nodeset puts that level's storage nodes at
* the stored value of this deck in every transient's operating point.
* Jobs change the sources and the load by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit @OPTIONS@
@SUPPLIES@
@INPUTS@
XDUT @PORTNODES@ @CELL@
CLOAD @OUT@ 0 1f
@NODESETS@
.control
set norefvalue
save @SAVES@
@JOBS@
quit
.endc
.end
