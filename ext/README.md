# strandnum, the numerical extension

strandnum computes the driving-point moments, the PRIMA reduction, the poles and the
admittance of a signal net's RC network. The numerics are C++17 on Eigen 3 in `src/`, free of
Tcl. SWIG wraps them as the Tcl package `strandnum`, whose procs in `strandnum.tcl` check the
Tcl values and pass flat lists to the compiled commands in `strandnum::core`.

Units are kOhm, mS, fF and ps, so that an RC product is in ps, `s` is in 1/ps and an admittance
is in mS. A moment `yk` is in fF ps^(k-1), and `y0` in mS.

## Building and testing

    make ext        # cmake -S ext -B build/ext -DCMAKE_BUILD_TYPE=Release, then the build
    make ext-test   # ctest in build/ext

The build needs CMake 3.20 or later, g++ with C++17, Eigen 3.3 or later, SWIG 4 and the Tcl 8.6
headers and stub library (Debian: `cmake g++ libeigen3-dev swig tcl8.6-dev`). It compiles with
`-O2` and no tuning to the building machine. The module links against Tcl's stub library, so
it loads into any Tcl 8.6 interpreter.

| file in `build/ext/` | content |
|---|---|
| `strandnum.so` | the SWIG module, with its commands in `strandnum::core` |
| `strandnum.tcl` | the public procs, copied from `ext/` |
| `pkgIndex.tcl` | loads both for `package require strandnum` |
| `libnumerics.a` | the numerics, which the module and the tests link |
| `test_tree`, `test_mna`, `test_prima`, `test_spectra`, `test_admittance` | the unit tests |

    lappend auto_path build/ext
    package require strandnum

ctest runs the five unit tests and `tests/strandnum.test` through this build of the package.
The tcltest file also runs under `tests/all.tcl`, where it takes the package from `build/ext`
and fails its first test if the package is not built.

## Networks

A network is a dict.

| key | content |
|---|---|
| `name` | the net's name, which every refusal carries |
| `nodes` | N, the nodes being numbered 0 to N-1 |
| `resistors` | a list of `{i j kohm}`, with i and j distinct and kohm positive |
| `shunts` | a list of `{i mS}`, a positive conductance from node i to an ideal rail, such as a conducting channel to VGND |
| `caps` | a list of `{i fF}`, a capacitor from node i to the AC ground, at least zero |
| `ports` | a list of distinct nodes; the first is the driving point |

`resistors`, `shunts` and `caps` may be left out when empty. Other keys are ignored.

Each port is held by a voltage source, as in the Y-parameter form of modified nodal analysis.
The admittance `Y(s)` is p x p, and the moments of the driving point are those of its first
entry, with every other port held at 0 V. A net of one port is the ordinary driving-point view.

## Reduced models

`prima` returns a dict, which the commands on reduced models take back.

| key | content |
|---|---|
| `G` | G~, q x q, as a list of rows |
| `C` | C~, q x q and symmetric |
| `B` | B~, q x p |
| `q` | the number of columns built |
| `clamped` | 1 when q is below the number asked for |

The reduced system is `G~ x + s C~ x = B~ u`, with the port currents `i = B~^T x`. A reduced
model made by hand needs `G`, `C` and `B` only.

## Commands

| command | result |
|---|---|
| `strandnum::tree_moments NET K` | `{y0 y1 ... yK}` at the first port by the RC-tree recursion; `y0` is 0 |
| `strandnum::mna_moments NET K` | the same moments by sparse LU of the MNA system, for any net; `y0` is the DC conductance seen at the port |
| `strandnum::prima NET Q` | the reduced model of Q columns, a dict as above |
| `strandnum::reduced_moments RED K` | `{y0 ... yK}` at the first port of a reduced model |
| `strandnum::poles RED` | the finite eigenvalues of the pencil (G~, C~), the `s` with `G~ x + s C~ x = 0`, as `{re im}` in 1/ps, slowest first |
| `strandnum::min_eig RED` | the least eigenvalue of C~ divided by the largest magnitude among its eigenvalues |
| `strandnum::admittance NET_OR_RED FREQS` | for each frequency in GHz, `Y(jw)` with `w = 2 pi f 1e-3` per ps, as a list of p rows of p entries `{re im}` in mS |

`admittance` takes a dict with a `G` key as a reduced model and any other as a network.

## Method

`tree_moments` grows the tree from the port and, for each order, makes two passes. From the
leaves to the root it sums the charge moment `C v(k-1)` below every node; the sum at the root is
`yk`. From the root to the leaves it subtracts each resistor's drop, `R` times the charge below
it, to give the voltage moments `v(k)`. The port is held at 1 V, so every node starts at
`v(0) = 1` and the port's higher moments are 0. The recursion's capacitance sum is the one line
that adds a node's charge to its parent's.

`tree_moments` takes only trees. It refuses a resistor loop, naming the resistor that closes
it, a shunt, a second port, which holds its node at the AC ground, and a node with no path to
the port. `mna_moments`, `prima` and `admittance` take any net whose every node has a DC path
to a port or a shunt.

`mna_moments` assembles `G`, `C` and `B` with the node voltages and then the port currents as
unknowns and solves `r0 = G^-1 b`, `rk = -G^-1 C r(k-1)`, `yk = b^T rk` with `b` the first
port's column of `B`.

`prima` runs block Arnoldi on `A = -G^-1 C` from `R = G^-1 B`. Each candidate is
orthogonalised against the columns already built by modified Gram-Schmidt, twice, and dropped
when less than 1e-10 of its norm remains. Each accepted column `x` queues `A x` as a later
candidate, so that `q = k p` columns span the first k block moments `R, AR, ..., A^(k-1) R`.
The projection is `G~ = X^T G X`, `C~ = X^T C X` and `B~ = X^T B`. Q is cut to the MNA system's
size, N + p, and the Krylov space may end sooner; `clamped` says when fewer than Q columns were
built. The reduced model matches the first k block moments at every port.

A net with no shunt draws no current when all its nodes stand at one voltage. For such a net,
the first column of X is this common mode exactly, in place of one of R's columns, whose span
it shares, and G~'s first row and column are set from B~ by the common mode's own equations.
At `q = p` on such a net G~ is singular, with a pole of the pencil at the origin, and
`reduced_moments` refuses the model. Its DC admittance is kept all the same, and `admittance`
at 0 GHz returns it.

`poles` forms `A~ = -(G~ + a C~)^-1 C~`, with the shift `a` zero unless G~ is singular, and
returns `a + 1/mu` over its eigenvalues `mu`. An eigenvalue whose eigenvector holds no charge,
`x* C~ x = 0`, is infinite and is left out. The port capacitance that the sources short gives
such eigenvalues in pairs, which rounding would otherwise leave far out and nearly imaginary,
often in the right half-plane. The real part of each pole is taken as `-x* S x / x* C~ x`, with
S the symmetric part of G~, so that it has the sign that S and C~ give it.

`min_eig` reports 0 when the least eigenvalue lies within the solver's rounding, 4 q eps of the
largest, whatever its sign. A reduced model from `prima` has a symmetric C~; `poles` and
`min_eig` refuse one whose asymmetry exceeds 1e-9 of its largest entry.

## Refusals

Every refusal is a Tcl error whose message starts with `strandnum: NAME:`, NAME being the net's
name, `reduced` for a reduced model, or `unnamed` for a value with no name. The error code is
`STRANDNUM NAME`. No result holds a NaN or an infinity; a result that would is refused.

| refusal | commands |
|---|---|
| a value that is not a dict, a missing key, a list of the wrong length, a non-number, an infinity or NaN, a node index that is not a whole number | all |
| an empty net, no port, a port listed twice, a node out of range, a resistor from a node to itself, a resistance or shunt that is not positive, a negative capacitance | all on networks |
| a net with no capacitance, or a reduced model whose C~ is zero | all |
| a resistor loop, a shunt, a second port, a node with no path to the port | `tree_moments` |
| a node with no DC path to a port or a rail | `mna_moments`, `prima`, `admittance` |
| a matrix of the wrong size | all on reduced models |
| a singular G~ | `reduced_moments` |
| a singular pencil, an asymmetric C~ | `poles`; `min_eig` for the second |
| a singular `G~ + jw C~` whose admittance is not defined | `admittance` |
