Design review findings
======================

Each finding of the design review, each finding made while building, and each case of the
review of the plan has one row below, with the test or run that covers it. Tests are named as in
``tests/*.test``, and a finding that is not built yet names the issue that will build it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - With A1 = A2 = 1 and B1 = C1 = D1 = 0, a2111oi_1's cut-off PMOS stack nodes settle a few
       tenths of a volt above ground, and the logic stage read them as X and stopped on every
       cell.
     - high
     - Levels are read only at gate and output-pin nodes, and contention needs conducting paths
       to both rails.
     - ``logic-2``, ``logic-4`` and ``logic-5``. ebufn_4's derived ``three_state`` is in its run
       in ``reports/characterisation.md``.
   * - DR-2
     - On ebufn_4, ``equiv_simple`` stops with "No SAT model available" for ``$tribuf``, and an
       undecided proof never passes.
     - high
     - The ``function`` bench proves ``function`` and ``three_state`` apart, each as a
       combinational output by a SAT miter.
     - ``proof-1`` (ebufn_4 proves), ``proof-3`` and ``proof-4`` (a wrong or one-sided
       ``three_state`` fails) and ``proof-7`` (a silent or failing Yosys never proves).
   * - DR-3
     - At 25 C every a2111oi_1 state leaks 0.18 to 2.7 pW, within one 9 pW bound of every other
       state, so no swap of two states can fail ``spec:leakage_fresh``.
     - high
     - A second corner, tt_100C_1v80, where the states span 1.4 to 61 pW. The ``leakage_swap``
       fault swaps two of its states in the committed library.
     - Signoff's ``faults`` check, ``leakage-3.5`` and ``leakage-3.6``, and the 25 C span in
       ``reports/leakage.md``.
   * - DR-4
     - Signoff's ngspice gives inv_1 with A = 1 a leakage of 5.965 pW at its configured gmin,
       where ours gives 2.728 pW at 1e-15.
     - low
     - None needed. Signoff measures each state at both gmin values and passes a value that
       matches either.
     - Signoff's 18 leakage items in ``reports/leakage.md``, and runs at gmin 1e-12 there that
       reproduce signoff's figures within 0.03%.
   * - DR-5
     - The one-port ``y1`` misses every coupling capacitor of a net and, on ebufn_4's Z with the
       driver off, the node behind the conducting output transistors.
     - high
     - The driving-point view of each pin grounds each coupling capacitor at its own node, loads
       each device terminal with its linearised capacitance at the view's DC state and, through a
       conducting channel, reaches a lumped node for the net behind it.
     - ``view-1`` to ``view-12.2``, ``pincap-1`` to ``pincap-6``, and ``spec:pincap`` in
       signoff's run on ``signoff/hd_rc.toml``, every input at every state and ebufn_4's Z with
       its driver off against AC runs of the full extraction.
   * - DR-6
     - mux2i_2's S and fa_1's inputs reach their outputs by paths of both parities, where a sense
       cross-check would stop the run.
     - high
     - The cross-check applies only where all paths of the CCC have one parity.
     - ``arcs-4``, ``arcs-5``, ``arcs-7`` and ``arcs-8``, and mux2i_2 and fa_1 in the cold run of
       ``reports/characterisation.md``.
   * - DR-7
     - Signoff's RC extraction runs a median 10.3% slower than the shipped tables against a 10%
       bar, and a right rc library sits near 12% from them.
     - high
     - None. The locked rc limits hold the class to the specification's 10%, and the rc
       library's median at 25 C misses it, since the extracted resistance makes its tables slower
       than those of the C-only extractions.
     - Signoff's run on ``signoff/hd_rc.toml`` and ``reports/extraction.md``.
   * - DR-8
     - o2bb2ai_4's B1 net has 9 ports and Y 13. An order of 2 matches no block moment, drops DC
       paths to some gates and gives a playback that cannot switch.
     - high
     - The order is ``q = k·p`` with ``k`` at least 1, and a playback that does not trigger
       counts as that order falling short. ``prima`` builds its columns block by block, so that
       ``k = 1`` keeps the DC admittance of every port.
     - ctest ``test_prima`` (a 3-port star keeps its DC admittance at ``k = 1``),
       ``playback-orders-1`` and ``playback-orders-2``, and the q = 2 study of
       ``reports/reduction.md``.
   * - DR-9
     - ``abc -liberty`` on the five cells alone fails with "Cannot find inverter gate in the
       library".
     - high
     - inv_1 and nand2_1 are support cells of every library, through the same flow and checks.
     - ``mapping-1.1`` and ``mapping-1.2``, and the ``mapping`` bench on the library.
   * - DR-10
     - A deck naming ``build/rc/<cell>.spice`` by path would reuse its results after a
       re-extraction or a new order.
     - high
     - The deck holds the netlist inline, the ngspice version line and no absolute project path.
     - ``runner-key-1`` and ``runner-key-2``.
   * - DR-11
     - A sense fault planted before the CCC cross-check stops the build, so it never reaches the
       check it must fail.
     - high
     - The fault is planted in the Liberty writer, with one ``[[fault]]`` entry for ``liberty``
       and one for ``spec:arcs_shipped``. Their build reruns only the writer.
     - Signoff's ``faults`` check.
   * - DR-12
     - About 21,000 transients with refinement on every state, at 2.8 s a job with ``reset``,
       took four times the 8-minute budget.
     - medium
     - Refinement once per related pin, output and sense on the slowest state, sharing its
       index. ``alter`` only, and decks of at most 300 weighted jobs.
     - The cold seven-cell run in ``reports/characterisation.md`` (623 s), which still misses the
       budget and says why.
   * - DR-13
     - CI on two cores would take about four hours with Release 2.
     - medium
     - Signoff judges every committed library at every landing, and CI rebuilds only a fixed
       sample.
     - The sample rebuild held by signoff's ``rebuilt`` check, the two-core CI run in
       ``reports/characterisation.md`` and the stage times that ``.ci/run`` prints.
   * - DR-14
     - CharLib simulates every harness at every grid point, and its shared-library mode keeps
       each trial's circuit of about 170 MB.
     - medium
     - One slew, one load, ``ngspice-subprocess`` and at most ``STRAND_JOBS`` CharLib processes,
       one a cell.
     - ``make peers`` at four jobs: 228 s for the seven combinational cells, fa_1 alone 226 s
       over 39 CharLib runs, at most 132 MB a process. ``reports/performance.md`` gives the cost
       against strand-scout on one grid.
   * - DR-15
     - A fault copy's CMake cache names the original source folder, and absolute paths in decks
       would miss the copied cache.
     - high
     - A fresh CMake tree inside the copy, path-free cache keys, and a rebuild of only what the
       patch touches.
     - ``runner-key-2``, and the sense faults and ``moment_drop_loads_moments`` rebuilt inside
       signoff's copy (signoff's ``faults`` check), the last with a fresh CMake tree.
   * - DR-16
     - An extracted order-search deck would hold about 770 MB of vectors a worker.
     - medium
     - Each deck saves only the measured nodes and currents and runs ``destroy all`` after each
       job.
     - ``runner-memory-1``.
   * - DR-17
     - a2111oi_1's PMOS stack nodes settle only by leakage, so an A1-fall Y-rise after a 0.34 ns
       hold took 0.1494 ns against 0.1725 ns from the DC operating point.
     - high
     - Each edge runs in its own transient from the DC operating point.
     - The ``unseen`` and ``paths`` benches and signoff's ``arcs`` check.
   * - DR-18
     - The first cold run re-ran a quarter of its jobs with doubled windows in every round, since
       a window fixed by a guessed drive was too short.
     - medium
     - Each output's drive comes from its own ``max_capacitance``, with a floor on the settle
       time.
     - The cold run in ``reports/characterisation.md``, which counts no extension.
   * - DR-19
     - On the six cells without a buffer, ``abc -liberty`` ended on signal 11 in its ``&nf``
       mapper for every design, as it did with the shipped tables.
     - high
     - buf_1 is a third support cell, through the same flow and checks.
     - ``mapping-1.5``, and the ``mapping`` bench on the library.
   * - DR-20
     - ebufn_4's TE_B -> Z when A, rise transition, was 7.1% off between grid points (1.288 ns,
       0.97 fF) on the data arcs' index.
     - high
     - Each three-state group has its own 7 x 7 index and the data arcs' refinement, with every
       state probed since each drives one direction.
     - ``tristate-7.1``, ``tristate-7.2`` (a hand midpoint just past and just inside 40% of the
       bound), ``tristate-8.3`` (the trial's point against a direct run), the ``unseen`` bench.
   * - DR-21
     - The current-stop check of a disable delay comes 12 to 32 ps before the 10% move, 6 to 8
       times the bound, because the held output has no capacitance to discharge.
     - high
     - A second measurement: the driver's stop time by charge with the output held at its
       driven level, plus the pull's RC time through the load and Z's capacitance over the move.
     - ``tristate-7.3`` to ``tristate-7.6`` (the RC part by hand), ``tristate-8.1`` (least slew,
       greatest load). ``tests/misses`` lists ``tristate-6.3`` and ``tristate-8.2`` (the middle
       of the index, where the output moves while the driver turns off).
   * - DR-22
     - Under the fixed 10 kOhm disable pull a 1x three-state output sat 1.2 V off its rail, and
       the run ended with no library for any cell.
     - high
     - The pull is 20 times the output's own drive and is printed by ``lib``. A cell whose
       measurement fails is left out with its error, and the run writes the other cells and
       exits non-zero naming every cell left out.
     - ``tristate-7.7`` (ebufn_1 and ebufn_4 within 6% of VDD of their rails under their own
       pulls), ``tristate-4.9``, ``flow-isolate-1`` to ``flow-isolate-3``.
   * - DR-23
     - The leakage kit median is 95.0% at 25 C and 95.85% at 100 C against a 40% bound, while the
       written values agree with fresh runs.
     - high
     - The comparison is an audit of the shipped library. The pending row
       ``hd_plain:spec:leakage_kit_median`` states the finding that the off current goes to the
       body in every a2111oi_1 state with D1 = 1.
     - The leakage bench's run named in ``reports/leakage.md``, which gives each source's
       current for inv_1 with A = 1 at 25 C.
   * - DR-24
     - The eight-cell rebuild costs about 34 minutes on two cores, and a sample without mux2i_2
       leaves the sense faults no record to rewrite.
     - high
     - CI rebuilds ``liberty/sample/plain/tt_025C_1v80/strand_hd.lib`` of a2111oi_1, inv_1,
       mux2i_2, nand2_1 and buf_1 (``make sample``), held by signoff's ``rebuilt`` check. Both sense faults rewrite
       mux2i_2's group in the committed full library with ``strand-scout liberty -cells mux2i_2
       -into FILE``.
     - ``liberty-merge-1`` to ``liberty-merge-5``, and the two-core CI run in
       ``reports/characterisation.md``.
   * - DR-25
     - Magic writes no capacitor to ground, so every capacitor moved to a port as coupling and
       left ``C~ = 0``, with no poles and nothing for PRIMA to reduce.
     - high
     - A capacitor from a signal node to a rail is grounded capacitance at that node, and
       ``prima``, ``poles`` and ``min_eig`` refuse a net with no capacitance.
     - ``rc-4``, ``rc-14`` and ``rc-16``, and ``strandnum-6.4``.
   * - DR-26
     - On ebufn_4's Z with TE_B = 1 and A = 0, the four data NMOS close loops into one node, so
       ``tree_moments`` refuses the pin it must serve.
     - high
     - The assembled view is classified, and loops and rail paths go to ``mna_moments`` with
       ``y0`` kept.
     - ``view-2`` and ``view-3``, ``strandnum-2.2``, and ebufn_4's Z at A = 0 and A = 1 in the
       ``reduction`` bench of signoff's run on ``signoff/hd_rc.toml``.
   * - DR-27
     - A ``k = 1`` playback candidate that never switches fails its ``.meas``, and the parser
       rejects the whole deck with the other candidates.
     - high
     - The playback job prints a tagged no-trigger line with ngspice's reason, accepted in
       playback decks only.
     - ``runner-tagged-1`` to ``runner-tagged-3`` and ``playback-deck-1``.
   * - DR-28
     - A left-out TE_B -> Z enable arc leaves a ``paths`` chain with nothing to time, and
       ``arcs_shipped`` reports the project's gap as a finding.
     - high
     - Benches take their scope from the written library and name each removal. The ``arcs``
       bench prints a shipped arc that a pending row ``NAME:arc/CELL/R->P/TYPE/SENSE`` leaves
       out as the project's gap and does not count it.
     - ``bench-scope-1`` to ``bench-scope-3``, ``arcdiff-3.9``, ``liberty-7.18``.
   * - DR-29
     - Found while building: OpenSTA adds a three-state output's own ``capacitance`` to the net
       it drives, so tables over the load outside the cell timed the ebufn_4 chains 34% long.
     - high
     - Tables and ``max_capacitance`` of a three-state output are written over the net's total,
       as the shipped library writes ebufn_4's A -> Z. signoff's ``arcs`` check takes the index as
       the load outside the cell, so its ebufn_4 items stand in ``signoff/pending`` as ``tool:``
       rows and the ``unseen`` bench stands in.
     - ``liberty-7.19``, the ``paths`` bench on ``sta/chain_ebufn.v`` and
       ``sta/chain_enable.v``.
   * - DR-30
     - Found while building: at 100 C signoff's enable harness, which lets Z float 0.43 ns and
       sets A by an edge, gave TE_B -> Z when A 75.6 ps at 466.5 ps and 0.5 fF where the settled
       state gives 81.7 ps.
     - medium
     - None. The project starts each edge from the DC operating point of its state, with the
       output held at the other rail until the ramp starts.
     - The signoff trial in ``reports/characterisation.md``.
   * - DR-31
     - Found while building: inv_1 driving ebufn_4's TE_B at a 0.6 ns slew and 2 fF is timed
       10.13% long, since TE_B's written ``fall_capacitance`` is the largest over the states of A.
     - medium
     - None within NLDM, whose pin capacitance has no state. The ``paths`` bench times the enable
       edge from the chain input.
     - ``paths-enable-1``, a listed miss.
   * - DR-32
     - Found while building: on an extraction the rails' milliohm resistors bury femtoampere
       leakage currents in rounding, so the source currents of nand2_1, fa_1 and o2bb2ai_4 no
       longer summed to zero and the three cells were left out.
     - high
     - The leakage deck of an extraction holds its devices alone on their nets, with the
       extraction's junction geometry, since the resistors carry femtoamperes at DC.
     - ``leakage-rc-1``, ``netlist-rc-1``.
   * - DR-33
     - Found while building: ngspice's note of dynamic gmin stepping on stderr landed inside a
       result line on stdout, and the parser failed the deck.
     - medium
     - The runner keeps stderr in a file of its own and reads it after the results.
     - The rc library's run in ``reports/extraction.md``.
   * - DR-34
     - Found while building: without ``extract do local`` Magic writes each cell's ``.ext``
       beside its layout, inside the kit.
     - high
     - The recipe starts with ``extract do local``, and each cell extracts in its own run folder.
     - ``extract-9``.
   * - DR-35
     - Magic's RC netlists count each coupling twice, as coupling and to VNB, and lose
       coupling to renamed nets (issue 550).
     - high
     - The RC netlist takes the C-only capacitors of the same Magic run.
     - ``extract-10`` and ``extract-11`` to ``extract-11.9``.
   * - DR-36
     - Found while building: Magic writes an extraction's capacitors in an order that changes
       from run to run, so the deck cache missed for the same layout.
     - medium
     - The extraction stage sorts and renumbers the capacitors.
     - ``extract-8``.
   * - DR-37
     - Found while building: signoff 1.6c judges the kit median of a library whose ``netlist =``
       holds an RC extraction as extracted, at 10%, while the locked rc limits give this class
       15% as ``reference_plain_pct`` on the ground that signoff counts such a library as plain.
       The rc library's median of 12.19% fails signoff's ``reference`` item.
     - medium
     - The locked limits now hold the class to 10% as well, so signoff's ``reference`` item is
       the gate and no ``tool:`` row stands for it.
     - Signoff's run on ``signoff/hd_rc.toml``, in ``reports/extraction.md``.
   * - DR-38
     - Found while building: sparse LU leaves ``y0`` of a net with no path to a rail near 1e-13
       of its natural size instead of zero, and a difference relative to zero has no meaning, so
       the moment check put fa_1's B at 176 times its bound.
     - medium
     - A moment is compared with the larger of itself and 1e-3 of its natural size
       ``y1·tau^(k-1)``, ``tau = |y2 / y1|``, taken from either side.
     - ``reduction-1.3`` and ``reduction-1.5``.
   * - DR-39
     - Found while building: on stiff random multiport nets PRIMA gave spurious right-half-plane
       poles, and the pole at the origin of a net with no shunt drifted across.
     - high
     - For a net with no shunt the first column of X is the exact common mode. ``poles`` drops
       eigenvalues whose eigenvectors hold no charge and takes each real part from the symmetric
       part of ``G~``.
     - ctest ``test_prima`` and ``test_spectra`` (the pole at the origin of a singular ``G~``),
       and ``reduction.nonpassive_nets`` in signoff's run on ``signoff/hd_rc.toml``.
   * - DR-40
     - Found while building: a driving-point view that reaches a rail takes each channel as its
       ``gds``, which leaves out the kit's drain and source series resistance, so ``y0`` lies 14%
       to 24% above the AC run's conductance and ``y1`` 5% under to 4% over. A coupling
       capacitor with both ends in one view is left out, which is exact for ``y1`` only where no
       channel reaches a rail.
     - medium
     - None yet. The moment and passivity checks compare the reduction with the same view, so
       they do not depend on it. Pin capacitance takes only input pins and a three-state output
       with its driver off, whose views reach no rail.
     - ``view-2``. The pin capacitance check is not built yet (issue "Release 2, pin
       capacitance and playback").
   * - DR-41
     - Found while building: the driving-point view held every net outside it, but a net that no
       conducting channel joins to a rail or a held pin floats and follows the pin through its
       capacitance. a2111oi_1's C1 came 9.23 times the bound above its AC run.
     - high
     - Floating groups of nets take their potentials from zero charge at low frequency, and each
       view node's capacitance takes the charge they share.
     - ``view-7`` to ``view-11``, ``pincap-4`` and ``pincap-5``.
   * - DR-42
     - Found while building: ngspice reports a BSIM4 device's intrinsic capacitances in its own
       frame, with drain and source swapped where it runs reversed, while Magic names them by
       layout. ebufn_4's Z came 0.58 of the bound off its AC run.
     - high
     - The ``.op`` prints ``vds``, and a reversed device's drain and source terms are swapped back.
     - ``view-12.1``, ``view-12.2`` and ``pincap-6``.
   * - DR-43
     - Found while building: at ``k = 1`` a net with no path to a rail has a singular ``G~``, and
       its common mode, eliminated exactly, takes the net's whole capacitance to the rails with
       it. Every driven output needs ``k = 2``. An input pin passes its playback at ``k = 1``,
       since the characterisation drives it from an ideal source.
     - medium
     - None in the reduction, whose order the playback chooses. The library's pin capacitance
       comes from ``y1`` of the full extraction's views.
     - The orders in ``reports/reduction.md``.
   * - DR-44
     - Found while building: ebufn_4's TE_B and its internal enable net lie on no combinational
       arc, so the order search had no training point for them and took ``k = 1`` untried.
     - high
     - The order search trains on the three-state arcs too.
     - The orders of ebufn_4 in ``reports/reduction.md``, and ``spec:playback``.
   * - DR-45
     - Found while building: a net's PRIMA model of ``q = k·p`` columns is realised as ``q`` state
       nodes joined densely to each other and to every port, so on these cells' nets, of 4 to 44
       nodes and 3 to 20 ports, every realisation holds more elements than the net as extracted.
       o2bb2ai_4's reduced netlist held 5,400 VCCS against the extraction's 739 resistors and
       capacitors, and four arc points took about four times the extraction's ngspice time.
     - high
     - The characterised netlist reduces a net only where its realisation has fewer elements than
       the extracted net. The netlist with every net at its chosen order is kept beside it for
       the ``playback`` bench. A realisation in the generalised eigenvectors, of 2q + 2qp
       elements, would be larger than the extraction on every net too, so the rc libraries are
       characterised on netlists equal to the extractions, and the cost of the chosen netlists
       stands in ``reports/performance.md``.
     - The orders table of ``reports/reduction.md`` and ``spec:playback``.
   * - DR-46
     - Found while building: the rc sample's header named ``make sample NETLIST=rc`` as its
       generator, a variable that ``make sample`` does not read, and the generator line left out
       the netlist kind.
     - low
     - A sample's header names ``make sample``, and the generator line names ``-netlist`` for any
       library not on the kit's netlists.
     - signoff's ``rebuilt`` check on ``signoff/hd_rc.toml``, which compares the whole committed
       sample, header included.
   * - DR-47
     - Found while building: y1 of a pin's view at the two rails leaves out the Miller charge that
       the pin's own transition draws through the gate to drain overlap. On the extractions at
       tt_025C_1v80, y1 lies 3.1% to 14.5% under the charge over a full swing (fa_1 least,
       a2111oi_1 D1 most; ``liberty/rc/tt_025C_1v80/strand_hd.lib`` of commit f7cda51 against
       this one), and the ``paths`` bench's worst on the rc library grew from 5.84% to 8.00% at
       25 C with nothing else changed but the Z index of ebufn_4 that follows its capacitance.
     - medium
     - None in the product: the rc libraries take y1 as the design sets, and it agrees with the
       AC run. The charge values stand beside them in ``reports/release2.md`` through the plain
       library, and ``spec:paths`` (bound 10%) holds the effect.
     - ``spec:pincap`` and ``spec:paths`` on ``signoff/hd_rc.toml``.
   * - DR-48
     - Found while building: the Release 2 report compared the rc and plain libraries by the
       position of an entry in signoff's reference tables, but each library's index is refined
       on its own, so equal positions named different points, and a2111oi_1 seemed 84% slower on
       its extraction where it is 31% slower.
     - medium
     - The comparison takes each point of the rc tables within the plain index and interpolates
       the plain table there bilinearly.
     - ``report-rcplain-1`` and ``report-rcplain-2``.
   * - DR-49
     - Found while building: the ``playback`` bench passed over a judged cell that had no reduced
       netlist and printed it as not judged, so a ``make check`` of every cell without ``make
       reduce`` judged the sample cells alone under a figure that stood for all.
     - medium
     - A judged cell with no reduced netlist fails the bench by name, and ``make signoff`` with
       every cell judged runs ``make reduce`` first.
     - ``playback-bench-1``.
   * - DR-50
     - Found on rereading the change: on an extraction the three-state stage still measured Z's
       capacitance by charge, four decks of ebufn_4 at each corner, and the y1 views then
       replaced every value it wrote.
     - low
     - The three-state stage leaves Z's capacitance to the y1 views on an extraction, and
       measures it by charge on the kit's netlists alone. ebufn_4 rebuilt on its reduced netlist
       at 25 C has the committed values, only its template names numbered afresh.
     - That rebuild of ebufn_4 with ``bin/strand-scout lib -netlist reduced -cells ebufn_4``,
       and ``tristate-6.1`` on the charge path.
   * - R3-1
     - sdfxtp_1, setup of D rising at 10 ps slews and 5 fF: at 55 ps the flop does not capture,
       Q never rises and the CLK-to-Q measurement fails, so a constraint deck whose bracket end
       and half its bisection steps are such runs fails whole and is re-run with a longer stop.
     - high
     - A search step decides pass or fail from Q's level at the end of its window before any
       measurement, prints a tagged ``F`` line that only constraint decks accept, and is never
       re-run with a longer stop.
     - ``constraint-parse-1`` (step lines parse and survive the cache), ``constraint-deck-2``
       (a deck's failing end and steps parse whole and are cached) and ``constraint-deck-3`` (a
       capture whose delay measurement fails still fails the deck).
   * - R3-2
     - A fault patched into the Liberty writer needs a flip-flop's record, which CI's cold cache
       lacks since no sequential cell is in the sample, so the build crashes or characterises
       the cell afresh for more than ten minutes on two cores.
     - high
     - ``constraint_setup_hold_swap`` patches the committed plain tt_025C_1v80 library, swapping
       dfxtp_1's ``setup_rising`` and ``hold_rising`` groups on D, as ``leakage_swap`` patches a
       committed library.
     - Signoff's ``faults`` check on ``signoff/hd_plain.toml`` (``constraint_setup_hold_swap``)
       in CI, and ``faults-constraint_setup_hold_swap-1`` and ``-2``.
   * - R3-3
     - With only the three hdll twins, ``abc`` stops with "Current library is not available",
       and the hdll kit has no flip-flop without an asynchronous pin, so the hdll ``mapping``
       bench can never pass.
     - high
     - The hdll inv_1, buf_1 and nand2_1 are extracted from the same GDS as support cells, and
       the hdll ``mapping`` bench maps combinational designs alone and says why.
     - Not built yet (issue "Release 3, the hdll twins"), then the ``mapping`` figure of
       ``signoff/hdll_rc.toml``.
   * - R3-4
     - The hdll configuration had no locked limits file, which ``lock`` needs, and no measured
       bar for its kit median.
     - medium
     - The locked ``signoff/hdll_rc.limits.toml`` holds the kit median of the RC class to 15% as
       a goal, with the measured reason beside it.
     - Not built yet (issue "Release 3, the hdll twins"), then signoff's ``goals`` on
       ``signoff/hdll_rc.toml``.
   * - R3-5
     - A setup transient of sdfxtp_1 costs 0.25 core-seconds, and a first refinement round that
       probes as many points as the base grid brings one corner to about 6,500 core-seconds.
     - high
     - Brackets start from the neighbouring point's result and stop at 0.25 ps, the grid starts
       at 4 by 4, and refinement probes the slowest side state alone with searches to 1 ps.
     - The cold constraint runs of dfxtp_1 at each corner in ``reports/characterisation.md``.
       sdfxtp_1's runs with the stay check of DR-54 and the extractions are not built yet
       (issues "Release 3, clock arcs and constraints" and "Release 3 on extractions").
   * - DR-51
     - Found while building: a refinement probe searched to 1 ps stands above the least passing
       offset by up to 1 ps, while the probe's bar is 40% of max(5%, 2 ps), 0.8 ps near zero, so
       the bias alone split intervals. dfxtp_1's setup and hold grew to 8 by 8 with every
       midpoint probed each round, 854 probe searches and 2,308 of its 2,719 core-seconds.
     - medium
     - A probe stands for the middle of its last bracket and is never written, and each round
       probes only the intervals beside the points just added.
     - The cold flip-flop runs in ``reports/characterisation.md``.
   * - DR-52
     - Found while building: ngspice prints a control-block vector to six digits, so the two
       top corners of a pulse narrower than its ramp, computed 1e-15 s apart, printed equal and
       the deck failed on "non-increasing PWL time points".
     - medium
     - The top of such a triangular pulse is 0.1 ps wide.
     - ``constraint-deck-5`` and the pulse-width searches of every library run.
   * - DR-53
     - Found while building: on the kit's plain netlist dfxtp_1's CLK-to-Q delays are 1.51 to
       1.70 times shorter than the shipped tables at 2 fF and 1.18 to 1.47 times at 30 fF.
     - medium
     - None in the method: a second simulation agrees with the tables. The shipped tables were
       characterised on the layout, and the flip-flops' extractions are not built yet.
     - ``timing-clock-3``; ``timing-clock-2`` stands as a listed miss.
   * - DR-54
     - Found while building: a search step's stay check took the extreme of Q from the instant
       Q first reached the band around its captured level, where Q stands exactly at the band's
       edge, so the comparison fell either way on rounding. A probe of dfxtp_1's hold of D
       falling at tt_100C_1v80 failed at 6.35 ps between passes at 5 and 8 ps and stopped at
       +7.1 ps where a 3 ps sweep passes from -16 ps, and the refinement of dfxtp_1 and sdfxtp_1
       ran to 8 by 8 on such misses.
     - high
     - The stay check starts 1 ps after Q first reaches the band. Every constraint deck changed,
       so the libraries' flip-flop tables were measured afresh.
     - ``constraint-deck-6``.
   * - DR-55
     - Found while building: at tt_100C_1v80 probe decks of sdfxtp_1's holds of D, SCD and SCE
       falling failed on "Timestep too small" on the node of SCE's source, at a time that is one
       step's stop (7.14013 ns). That step passes with its stop 10 fs earlier or later, so
       ngspice gave up on a last step a few units in the last place long, where the step before
       fell that close to the stop. A deck run again with every stop 1 ps later failed so at
       another step's stop.
     - medium
     - A constraint deck that fails so runs once more with each step printing the time its
       transient ended where that is short of the stop by more than 1 fs. The parser takes
       ngspice's message in such a deck only where no step printed it, so the pass or failure of
       every step stands on a whole window. Any other failure, or a second one, leaves the cell
       out. A deck that passes keeps its text, so its cached result stands.
     - ``constraint-retry-1`` to ``-3``, ``constraint-parse-3``, and sdfxtp_1's searches at
       tt_100C_1v80 in ``reports/characterisation.md``.
   * - DR-56
     - Yosys mapped no design with either sample library, which lacked a 2-input gate and a
       buffer, and the mapping bench mapped no sample.
     - high
     - The samples hold nand2_1 and buf_1, and the bench maps them.
     - ``mapping-5.1`` and signoff's ``mapping`` row.
   * - DR-57
     - With fa_1 the 25 C rc library's kit median was 10.62% against the specification's 10%,
       and a missed median cannot stand as pending. CI failed on it.
     - high
     - A cell with which a library misses its median is left out of it by
       ``strand::flow::left_out`` and listed in ``signoff/pending`` with its error, and the
       paths bench times ``sta/chain_short.v`` on a library without fa_1. Since DR-60 no cell
       is left out.
     - ``flow-left-out-1`` to ``-5``, ``liberty-5.9`` to ``-5.11``, ``bench-scope-4`` to
       ``-5``, ``paths-chain-4.10``, and signoff's ``reference`` check at each corner.
   * - DR-58
     - The arcs bench on a plain library of cells outside the default ones stopped for want of
       CharLib runs that ``make peers`` never makes.
     - medium
     - Such a cell without a CharLib folder is named and not counted. A library of which no
       cell is compared prints no figure.
     - ``charlib-3.9`` to ``-3.11``.
   * - DR-59
     - The paths bench times only the fixed chains of ``sta/``, so a library that holds none of
       them whole stops with "no chain left to time".
     - medium
     - None yet. A chain built from the library's own cells would time it.
     - ``paths-cells-1``, a listed miss.
   * - DR-60
     - The kit's transistor wrappers add source and drain resistance that Magic's RC netlists
       already hold, so the rc libraries came out slow.
     - high
     - Every transistor of an RC netlist carries nrs=0 and nrd=0.
     - ``extract-14`` to ``-14.4``.
   * - DR-61
     - The release reports gave as each cell's kit median for an arc type the error of that
       type's last entry, not the median of its entries.
     - medium
     - The errors are gathered by cell and arc type before each median is taken.
     - ``report-kit-4``, and the per-cell kit medians of ``reports/release1.md`` and
       ``reports/release2.md``.
   * - R4-1
     - ``lib -cells "inv_1 dlxtp_1"``, and the same with dfrtp_1 or with a flip-flop missing
       from a list of names, sent the storage cell down the combinational path. Its leakage
       stage raised, and nothing was written.
     - high
     - Every command reads a cell's kind from the storage loop of its channel-connected
       components. The lists of cells say only what the libraries hold by default.
     - ``flow-kind-4`` (dfxtp_2, which the project names nowhere, goes to the sequential round
       and inv_1 to the combinational one), ``flow-kind-1`` and ``flow-kind-2``.
   * - R4-2
     - Only errors tagged with the cells they belong to were isolated. A flip-flop whose
       ``next_state`` depends on ``IQ`` stopped the constraint stage after 19 minutes on four
       cores, and the other flip-flop of the run, whose searches had finished, was not written.
     - high
     - Any error raised while a stage works on one cell leaves that cell out with its message,
       and the other cells' results are written in the same run. A stage error that names no
       cell runs the stage on each cell alone. An error that belongs to no cell carries the
       code ``STRAND SETUP`` and stops the run.
     - ``flow-kind-1`` (a latch), ``flow-kind-2`` (an asynchronous reset), ``flow-kind-3``
       (edfxtp_1, whose ``next_state`` holds ``IQ``, is left out at the constraint stage while
       inv_1 is written), ``flow-kind-5`` (a missing model file stops the run), ``flow-guard-1``,
       ``flow-isolated-1`` and ``flow-sift-1``.
   * - R4-3
     - The flip-flop tests simulate from a cold cache, and the two-core CI run took 70.4 minutes.
     - high
     - The test files run side by side on the two cores, the costliest first.
     - The two-core CI run in ``reports/characterisation.md``.
   * - RP-1
     - No sign-off check read the committed tt_100C_1v80 libraries.
     - high
     - ``signoff/hd_plain.toml`` includes the locked plain tt_100C_1v80 corner, so signoff runs
       every check and bench at both corners and keeps the worst.
     - Signoff's run on the committed plain libraries at every landing. The rc library's second
       corner is not built yet (issue "Release 2, the rc library").
   * - RP-2
     - The cache returned old results after the device models changed.
     - high
     - Each deck's key lines carry a SHA-256 over the model file, every file it includes and the
       workers' ``.spiceinit``.
     - ``runner-key-3``.
