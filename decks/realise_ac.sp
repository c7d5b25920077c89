* strand-scout realisation check: @NAME@
* The realised subckt alone, no kit models. Instance xM has port M driven by 1 V AC and every
* other port held at 0 V, so -i(vM_K) is the entry Y(K, M) in S.
@SUBCKT@
@CIRCUIT@
.option noinit
.control
set norefvalue
@JOBS@
quit
.endc
.end
