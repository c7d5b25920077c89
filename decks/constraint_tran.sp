* strand-scout constraint searches: @CELL@, @LABEL@
* Each job bisects one table point inside this control block: a reference transient with the
* data settled, then one transient a step, each deciding pass or fail from Q's level at the end
* of its window before it measures anything. Steps print P or F lines, results R lines.
* .nodeset holds the stored value that the deck's first clock level needs in every operating
* point, so jobs change the sources by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
@SUPPLIES@
@INPUTS@
XDUT @PORTNODES@ @CELL@
CLOAD @OUT@ 0 @LOAD@
@NODESETS@
.control
set norefvalue
@JOBS@
quit
.endc
.end
