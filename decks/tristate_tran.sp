* strand-scout three-state transients: @CELL@, @LABEL@
* BPULL conducts v(gpull) siemens from the output to v(rpull). An enable job holds the output
* at the rail opposite its driven level with 1 mS and releases it between 10 ps and 20 ps, as
* the enable ramp starts, so the output floats from the other rail. A disable job pulls with
* 10 kOhm to the opposite rail throughout.
* ROUT joins VOUT to the output at 1 mOhm where a job drives the pin, for the Z capacitance
* and the current check. Elsewhere 1 TOhm keeps them apart, at most 1.8 pA at 1.8 V.
* Each edge is its own transient from the DC operating point of the state before it.
* Jobs change the sources, the load and ROUT by alter only.
@MODELCARD@
@NETLIST@
.temp @TEMP@
.option noinit @OPTIONS@
@SUPPLIES@
@INPUTS@
XDUT @PORTNODES@ @CELL@
CLOAD @OUT@ 0 1f
BPULL @OUT@ 0 I = v(gpull) * (v(@OUT@) - v(rpull))
VGPULL gpull 0 PWL(0 0 1 0)
VRPULL rpull 0 PWL(0 0 1 0)
ROUT @OUT@ vout 1e12
VOUT vout 0 PWL(0 0 1 0)
.control
set norefvalue
@JOBS@
quit
.endc
.end
