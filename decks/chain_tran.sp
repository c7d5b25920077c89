* strand-scout timed path: chain @CHAIN@, @LABEL@
* Each edge is its own transient from the DC operating point of the state before it.
* Jobs change the input source and the load by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
@SUPPLIES@
VIN @IN@ 0 PWL(0 0 1 0)
@INSTANCES@
@HOLD@
CLOAD @OUT@ 0 1f
.control
set norefvalue
save v(@IN@) v(@OUT@)
@JOBS@
quit
.endc
.end
