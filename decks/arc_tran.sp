* strand-scout arc transients: @CELL@, @LABEL@
* One transient a job carries both edges of the switching input (rise, settle, fall, settle);
* the side inputs hold the job's state. Jobs change sources and the load by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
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
