* strand-scout q = 2 step responses of driving-point views
* Each view's full network and its q = 2 realisation, each driven through the same resistance
* by a 1 V step. No device model is loaded.
@CIRCUITS@
.option noinit
.control
set norefvalue
tran @STEP@ @STOP@
@JOBS@
quit
.endc
.end
