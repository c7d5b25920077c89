* strand-scout arc transients: @CELL@, @LABEL@
* Each edge is its own transient from the DC operating point of the state before it.
* Jobs change the sources and the load by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit @OPTIONS@
@SUPPLIES@
@INPUTS@
XDUT @PORTNODES@ @CELL@
CLOAD @OUT@ 0 1f
.control
set norefvalue
save @SAVES@
@JOBS@
quit
.endc
.end
