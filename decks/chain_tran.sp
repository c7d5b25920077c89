* strand-scout timed path: chain @CHAIN@, @LABEL@
* The chain of kit cells of the `paths` bench, as its Verilog connects them; the side inputs
* sit on ideal constant sources. One transient a job carries both edges of the chain input
* (rise, settle, fall, settle), a straight ramp whose time between the slew thresholds is the
* job's slew; jobs change the input source and the load by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit
@SUPPLIES@
VIN @IN@ 0 PULSE(0 @VDD@ 100p 10p 10p 1n 10n)
@INSTANCES@
CLOAD @OUT@ 0 1f
.control
set norefvalue
save v(@IN@) v(@OUT@)
@JOBS@
quit
.endc
.end
