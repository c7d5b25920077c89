* strand-scout leakage: @CELL@, @LABEL@
* One .op per input state. Jobs change the input sources by alter only.
* Every port but the outputs has its own source, so the power is the sum of V*I over them.
* Set gmin to 1e-15 S. The default 1e-12 S across every junction adds about 1.8 pA per
* junction at 1.8 V, as large as the leakage measured.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option gmin=1e-15
.option noinit
@SOURCES@
XDUT @PORTNODES@ @CELL@
.control
set norefvalue
save @SAVES@
@JOBS@
quit
.endc
.end
