* strand-scout timed path: chain @CHAIN@, @LABEL@
* The chain of kit cells of the `paths` bench, as its Verilog connects them; the side inputs
* sit on ideal constant sources. Each edge of the chain input has its own transient from the DC
* operating point of the state before it: the input sits at the other rail, then ramps in a
* straight line whose time between the slew thresholds is the job's slew, then holds until the
* output has settled. Jobs change the input source and the load by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
@SUPPLIES@
VIN @IN@ 0 PWL(0 0 1 0)
@INSTANCES@
CLOAD @OUT@ 0 1f
.control
set norefvalue
save v(@IN@) v(@OUT@)
@JOBS@
quit
.endc
.end
