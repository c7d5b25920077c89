* strand-scout three-state transients: @CELL@, @LABEL@
* The output @OUT@ carries three harness elements, each set by alter in every job:
*   CLOAD  the load capacitance;
*   BPULL  a pull: a conductance of v(gpull) siemens from the output to the level v(rpull), both
*          PWL sources. An enable job holds the disabled output at the rail opposite the level it
*          will drive with 1 mS, switched off between 10 ps and 20 ps, when the enable input's
*          ramp starts, so the output floats from the other rail as the edge begins (architecture,
*          section 2: an enabled output starts at the other rail). A disable job pulls with
*          10 kOhm (1e-4 S) to the rail opposite its driven level, all along;
*   ROUT, VOUT  a source on the output pin, joined through ROUT (1 mOhm) where a job drives the
*          pin (the Z capacitance: charge over swing with the driver off; the held output of the
*          current check) and kept apart (1 TOhm, at most 1.8 pA at 1.8 V) elsewhere.
* Each edge of the switching input has its own transient from the DC operating point of the
* state before it; the side inputs hold the job's state. Jobs change sources, the load and ROUT
* by alter only.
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
