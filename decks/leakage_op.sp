* strand-scout leakage: @CELL@, @LABEL@
* One .op a job, one job per input state; the jobs change the input sources by alter only.
* Every port of the cell is driven by its own source to ground (rails and wells at their
* voltage_map values, inputs at 0 or VDD, outputs left open), and each job prints the branch
* current of every source, so that the power delivered is the sum over all sources of V*I.
* gmin is 1e-15 S: ngspice's default of 1e-12 S, placed across every junction, adds about
* 1.8 pA per junction at 1.8 V, as large as the leakage being measured.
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
