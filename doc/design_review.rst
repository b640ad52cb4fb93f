Design review
=============

This table tracks the findings of the design review of the architecture
(DR1 to DR9), the three cases of the second review (R2-1 to R2-3) and
the findings of the bitcell layout (L1 to L4 and E1), the review of the first
changes (K1 to K5), the review of the periphery plan (P1 to P4) and the
review of the array benches and views (V1 to V8, with U1 on the array's
user guide) and the review of the
Liberty, datasheet and crossings plan (L1 to L5). For
each finding it gives the fix, or the reason for none, and the test or run
that covers it. Today the bitcell (onarow_bitcell8t), its mirrored tiles,
the dummy edge cell (onarow_dummy_edge), the well-tap strip
(onarow_welltap), the core onarow_core8t_9x15 (the
bitcells inside a ring of dummy edge cells and a p-tap guard ring) and the
read column onarow_column8t_16 (16 bitcells on the precharge, keeper and
read inverter) and the arrays onarow_array8t_8x8, onarow_array8t_9x15 and
onarow_array8t_16x16 exist as layout, with DRC, LVS and extraction in
``signoff run signoff/onarow.toml``. The bitcell's hold, write and
retention benches run on the extracted cell, the column bench on the
extracted column, and the smoke, leak and read benches on the extracted
16x16 array. The sizing
study (``benches/sizing/``) covers K1 and the attempts at the 1.0 V write
row. The device
characterisation study (``doc/characterisation.md``) covers DR6 and the
attempts of DR7. Most covering
tests belong to later parts, and those rows say "not built yet". In the
failing cases, figures come from the schematic runs of the design review,
not from this project.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The CI time. In the design review's schematic runs a 16x16 deck took
       125 s to its operating point and 832 s for 24 pattern cycles, so all
       benches would need about 75 min on 2 cores against 60 min.
     - ngspice runs with the kit's spinit settings and KLU, transients use
       an explicit 25 ps step, and only measured nets are saved.
       pattern_1v0 runs at tt_27 and ss_n40 only. No row is dropped.
     - ``doc/ci_budget.md``, measured on the extracted 16x16 array on
       2026-12-25: 69 s to start a run with ``.ic``, 2.8 s per simulated ns
       at 25 ps and 0.81 s at 100 ps, 15.7 s for an operating point. With
       the decks as they stand the locked rows need 137 min on 2 cores, and
       four deck settings that it names bring them to 40.8 min. The leak,
       read, wtrip and pattern benches take those settings. The
       bitcell decks load the kit's
       combined library and use KLU, and the spec check with the hold,
       write and retention benches took 37 s on 8 cores in the run of
       2026-12-25 (125 ngspice runs), and the two bitcell faults 6 s. The
       same run held to two cores with ``taskset -c 0,1`` took 99 s for
       spec and 106 s in all. With the 9x15 core and the well-tap strip
       added (run at commit b392168, 8 cores), drc took 6 s, lvs 3 s, pex
       3 s, spec 32 s and the three faults 10 s, 42 s in all. The whole
       ``.ci/run`` of a clean clone at commit 5e3015e, held to two cores
       with ``taskset -c 0,1``, took 220 s, of which pytest took 99 s and
       signoff drc 6 s, pex 7 s, lvs 7 s, spec 101 s and faults 12 s.
       The column bench adds 18 runs (nine corners at 1.2 V and 1.0 V) of
       4.5 to 7.2 s each on one thread, 100 s in all, measured by rerunning
       signoff's decks with ngspice alone on 2026-12-25 (K4). With the
       column added, ``signoff run signoff/onarow.toml`` took 60 s on 8
       cores: drc 6 s, lvs 3 s, pex 3 s, spec 48 s and the four faults
       11 s. The whole ``.ci/run`` of a clean clone at commit 0921aa7, held
       to two cores with ``taskset -c 0,1``, took 393 s, of which pytest
       took 144 s and signoff drc 10 s, lvs 11 s, pex 12 s, spec 199 s and
       faults 31 s. With the three arrays and the smoke transient added,
       ``signoff run signoff/onarow.toml`` took 262 s on 8 cores at commit
       2d27275: drc 20 s, lvs 14 s, pex 14 s, spec 226 s and the six faults
       36 s. ``doc/ci_budget.md`` gives the budget measured on the extracted
       16x16 array. With the leak and read benches and the bypassed read
       stack fault added, the ``.ci/run`` of a clean clone at commit
       eea632f, held to two cores with ``taskset -c 0,1``, took 1,426 s, of
       which pytest took 232 s and signoff drc 12 s, lvs 20 s, pex 20 s,
       spec 879 s and faults 126 s. With the wtrip and pattern benches
       added, the ``.ci/run`` of a clean clone at commit ab17b8d, held to
       two cores with ``taskset -c 0,1``, took 2,747 s, of which pytest
       took 444 s and signoff drc 14 s, lvs 24 s, pex 24 s, spec 2,166 s
       and faults 120 s.
   * - DR2
     - high
     - Drivers at ss_n40. Every sky130_fd_sc_hd pull-up is hvt, and with a
       buf_1 on RWL the 150 mV swing came at 2.71 ns, 10% inside the 3 ns
       row before extraction.
     - Wordline drivers of at least buf_4, sized at ss_n40, and an own read
       inverter skewed to a high trip point.
     - The read inverter's half: the column bench on the extracted
       onarow_column8t_16 gives swing_ns 0.114 ns (row column_swing, at
       most 2.25 ns) and access_ns 0.872 ns at ss_n40 and 1.2 V from an
       ideal RWL source, with the inverter at pfet 1.26/0.15 and nfet
       0.42/0.15. The array half: the WWL drivers are
       sky130_fd_sc_hd__buf_4 and the RWL and PRE_N drivers
       sky130_fd_sc_hd__buf_16 (``onarow/primitives/wordline.py``). The
       smoke transient on the extracted onarow_array8t_16x16 reads word 0
       and word 15 with access0_ns and access15_ns 1.604 ns from RE at
       VDD/2 to the last Q at VDD/2 at ss_n40 and 1.2 V, and 0.849 ns at
       tt_27 (stretch rows smoke_access0 and smoke_access15, at most 3 ns).
       The read bench gives swing_ns 0.296 ns from RWL15 at VDD/2 at the
       driver's output and access_ns 1.600 ns from RE15 at the pin at
       ss_n40 and 1.2 V (row rbl_swing, at most 3 ns, met at all nine
       corners, and stretch row read_access). Both come from ``signoff run
       signoff/onarow.toml -j 2`` on 2026-12-26 at commit 418341a. With the
       buf_4 on RWL the read bench gave 0.541 ns and 2.349 ns there. At
       1.0 V and ss_n40 the buf_16 takes 9.3 ns to raise RWL15 from 10% to
       90% of VDD, and swing_ns is 4.200 ns, so the stretch row
       rbl_swing_1v0 still misses there (9.135 ns with the buf_4). The
       section The read wordline driver below gives the three attempts.
   * - DR3
     - high
     - The pattern row could not reach 24, because alternating write and
       read cycles give at most 12 reads.
     - Two uncounted write cycles set both corner words, and each of the
       24 counted cycles writes one corner word and reads the other.
     - The pattern bench on the extracted 16x16 array writes word 0 with
       0xAAAA and word 15 with 0x5555 in two uncounted cycles, and each of
       24 counted cycles writes one corner word and reads the other, with
       data from ``xschem/pattern_data.txt`` (rows pattern and
       pattern_1v0). Every one of the 24 counted cycles read back at
       tt_27, fs_27, ss_n40 and ff_125 at 1.2 V and at tt_27 and ss_n40
       at 1.0 V in M15 (good_cycles = 24).
       ``tests/test_pattern_bench.py`` holds the expected-data bookkeeping,
       with a cycle that returns the previous data in either word.
   * - DR4
     - high
     - An unwritten cell sits at S = SB = 0.6 V, where its read stack leaks
       enough to spoil the read and leak figures.
     - The leak, read and wtrip benches set every cell, check the stored
       node, and print no figure when the check fails.
     - The leak bench holds S of every cell with a source, and
       ``onarow/measure/leak.py`` checks S and SB of all 256 cells and every
       RWL in both states, so SB shows that each source reaches its cell.
       ``tests/test_leak_bench.py::test_state_check_either_side_of_its_bound``
       shows that a node 1 mV past 10% of VDD off its rail, in either table,
       prints no figure. The read bench sets every cell through a hold
       switch that opens at 0.5 ns and checks S and SB of all 256 cells at
       every sample of the run
       (``tests/test_read_bench.py::test_state_check_either_side_of_its_bound``).
       The wtrip bench sets every cell the same way, checks S and SB of all
       256 cells before the ramp and of the 15 unselected words through the
       whole run, and prints no figure when a check fails
       (``tests/test_wtrip_bench.py``, with a node just inside and just
       past 10% of VDD before and during the ramp, on S and on SB). The
       pattern bench checks all 256 cells before its first write. The bitcell's
       write bench checks that S holds 1 before WWL rises, and
       ``tests/test_measure.py::test_write_trip_fails_on_bad_input[state]``
       shows that it then prints no figure. The column bench writes all 16
       cells and checks each stored node before RWL rises, and
       ``tests/test_column_bench.py::test_state_check_either_side_of_its_bound``
       shows that a node 1 mV past the bound in either part prints no
       figure. The smoke transient of the 16x16 array sets all 256 cells
       with ``.ic`` and checks every stored node before the first WE rises
       (``tests/test_smoke_bench.py::test_deck_sets_every_stored_node_once``
       and ``test_state_check_either_side_of_ten_percent``, in which a node
       11% of VDD off its rail prints no figure and one 9% off passes).
   * - DR5
     - medium
     - The bitcell's write bench holds the bitlines with ideal sources, and
       weak write drivers took the margin at fs_27 from 239 mV to 188 mV.
     - Write drivers of at least buf_4 and inv_4, and a wtrip bench through
       the array's own write path.
     - The bitcell half: the write_margin row of ``signoff run
       signoff/onarow.toml``, whose write bench holds WBL and WBLB with
       sources on the extracted cell (266.7 mV at fs_27 with PU 0.42/0.20
       in the run of 2026-12-25 at commit dc118c7), and
       ``tests/test_benches.py::test_write_ramp_trip_matches_a_dc_sweep``,
       which holds the ramp's trip to a DC sweep at fs_27. The array half:
       the wtrip bench writes X15_15 through the array's own buf_4 and
       inv_4 write drivers (``onarow/primitives/write_drivers.py``) and
       bitlines with WWL15 swept from a source at the cell, and its row
       wtrip_margin holds margin_mv to at least 200 mV at fs_27 as a gating
       ``[[spec]]`` row of ``signoff/onarow.toml`` (a row in place of the
       planned ``[[goal]]``, so that a miss fails sign-off). In the
       sign-off run M15 of ``doc/ci_budget.md`` (commit 4cbafe4)
       margin_mv is 259.6 mV at fs_27 against the bitcell's 266.7 mV,
       and at least 259.6 mV at every corner at 1.2 V (row wtrip_margin
       met, stretch row wtrip_margin_all met). At 1.0 V it is 137.7 mV
       at fs_27, as low as the bitcell's 142.5 mV, so the stretch row
       wtrip_margin_1v0 misses there (``signoff/pending``,
       stretch:operation_1v0).
   * - DR6
     - medium
     - ngspice's gmin current flows through the source as well as the drain,
       which inflated the read stack's off-current 110 times at ss_n40.
     - Every leakage and characterisation deck sets gmin to 1e-15 or lower.
       The characterisation decks set gmin to 1e-19 and abstol to 1e-20,
       because the least off-current there is about 0.1 fA (nfet_01v8_lvt
       at ss_n40), and gmin 1e-15 on 1.2 V alone would add 1.2 fA.
     - ``tests/test_characterise.py::test_tenfold_lower_gmin_moves_ioff_by_less_than_one_percent``
       runs both devices at every length at ss_n40, the corner of the least
       leakage, with gmin 1e-19 and 1e-20. Every resolved Ioff (11 of 14)
       was unchanged in the run of 2026-12-25, and the same test shows that
       the benches' gmin of 1e-15 moves each of them by more than 1%. The
       hold, write and retention decks of the bitcell set gmin to 1e-15.
       The leak bench sets gmin to 1e-19 and abstol to 1e-18, repeats its
       sweep at gmin 1e-20, and prints no figure when the leak moves by 1%
       or more (``tests/test_leak_bench.py::test_leak_either_side_of_the_gmin_share``).
       At ss_n40 its leak is 1.56 fA, and a probe of the same deck with gmin
       1e-15 read 22.6 fA. ngspice-45 gives the same current for every gmin
       from 1e-18 down (a probe of one nfet_01v8_lvt at ss_n40), so the
       repeat confirms the absence of gmin rather than measuring a change.
       The read bench sets gmin to 1e-15.
   * - DR7
     - medium
     - The fault "read stack shortened until the leak ratio fails" cannot be
       planted, because the shortest legal stack still gives a ratio of
       1.28e4 at ff_125 and no model exists below 0.15 um.
     - None for the literal fault, which stays pending as out of reach and
       leaves the design unchanged. A second fault bypasses RA in a copy,
       which brings the ratio to about 1/15.
     - The three attempts in the section below, from the characterisation
       study (``make characterise``, run of 2026-12-25), which confirm it:
       the least ratio of any legal length is 1.25e4 at 1.2 V. The
       ``[[fault]]`` read_stack_bypassed (``tests/faults/read_stack_bypassed.patch``)
       joins RBL to X over RA in the bitcell's layout and schematic. The
       patched 16x16 array passes drc and lvs, and its leak ratio falls to
       0.0667 (1/15) at all nine corners, so ``spec:rbl_ratio`` fails and
       the faults check catches it (``signoff run signoff/onarow.toml`` at
       commit eea632f).
   * - DR8
     - medium
     - A dummy device on a shared bitline contact either shorts the bitline
       or adds a device in LVS, and an odd word count puts the other
       boundary type at one edge.
     - Dedicated edge cells with their diffusion pulled back on the core
       side, and a 9x15 array in sign-off.
     - The core half: signoff drc and lvs of onarow_core8t_9x15 (run at
       commit b392168). Its odd word and bit counts put the dummy ring
       against a VSS seam at the bottom and a VDD seam at the top, and
       against an RBL edge on the left and a WBLB edge on the right. The
       dummies share no diffusion with the core (L3), and a probe on the
       same day passed drc, lvs and pex of the 8x8 and 16x16 cores too.
       The array half: signoff drc and lvs of onarow_array8t_9x15, with
       its wordline drivers on nine mirrored rows and its write drivers on
       15 mirrored bits, pass at commit 2d27275, as do those of the 8x8
       and 16x16 arrays.
   * - DR9
     - low
     - The bitcell area budget of 10 um2 was optimistic. The n-row needs
       3.55 to 3.7 um, which gives 10.7 to 11.1 um2 at a tapped height of
       about 3 um.
     - The budget states 11 um2 against the 12 um2 limit, which is
       unchanged.
     - The bitcell_area row of ``signoff run signoff/onarow.toml``, on the
       layout of onarow_bitcell8t that this part builds.

Second review
-------------

These cases concern the array, the periphery, the Liberty files and the
behavioural Verilog, none of which exist yet. Each was run as the shortest
schematic simulation that could show it, one block at one corner. The rules
are stated for the array's user in ``doc/array.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 24 26

   * - Id
     - Case
     - Status on 2026-12-25
     - Rule
     - Measured by
   * - R2-1
     - At ss_n40, D changes to 1 as WE falls after a 0 was written. WBLB
       falls through one nfet of inv_4, while WWL falls later because the
       buffer's first stage rises through a weak hvt pull-up, so the cell
       can flip. No rule sets the timing of D.
     - Shown at schematic level, open. ``benches/review/d_hold.sp`` (one
       bitcell, buf_4 and inv_4 drivers, estimated loads) flipped the cell.
       WWL fell 1239 ps after WE, WBLB 67 ps after D, and D had to be held
       850 ps after WE fell.
     - D is held for t_hold(D) after WE falls.
     - t_hold(D) at every corner and supply of the pattern rows on the
       extracted 16x16 array, searched by ``make timing`` into
       ``doc/write_timing.csv`` (1.3 ns at ss_n40 and 1.2 V, where the
       schematic study needed 850 ps). The pattern bench changes D at 1.2
       times that figure. Not built yet: the Liberty files and the
       datasheet.
   * - R2-2
     - RBL has no keeper. At ff_125, with the selected cell at 0 and the 15
       others at 1, the plan's figures give a leak of at least
       27 uA / 1.28e4 = 2.1 nA on about 25 fF, so RBL reaches VDD/2 in
       about 7 us and Q reads 1. A 32 kHz clock holds a read phase for
       15.6 us.
     - Shown at schematic level, and worse than the case says. Closed by
       the keeper.
       ``benches/review/rbl_droop.sp`` (16 bitcells, 25 fF, ideal
       precharge) leaked 3.9 nA, and RBL reached VDD/2 4.7 us after the
       precharge was released. With every cell at 0 it still reached VDD/2
       in 10.4 us. The design review's 61 mV after 20 us was not
       reproduced.
     - A keeper on RBL (pfet_01v8 0.42/1.0, gate Q) in place of a longest
       read phase, so a read of 0 holds for any length of read phase.
     - The column bench on the extracted onarow_column8t_16 in ``signoff
       run signoff/onarow.toml``: keep_ok is 1 over a 20 us read of 0 at
       ff_125 (row column_keep) and at every corner at both supplies, and
       the keeper carries 347.8 times the column's leak at ff_125 (row
       column_keeper, run at commit 0921aa7). The ``keeper_removed``
       ``[[fault]]`` fails
       column_keeper. Without the keeper the drawn precharge device's
       off-current still holds RBL 64 mV below VDD, so keep_ok alone does
       not show the keeper (L4). Not built yet: the datasheet's
       statement.
   * - R2-3
     - A word read while it is written returns neither word (01 read while
       10 is written gives 11).
     - Not shown at the one timing that was run, still open.
       ``benches/review/read_during_write.sp`` (tt_27, RWL and WWL rising
       together, ideal sources) returned the new word 10. The result
       depends on the skew between RWL and WWL and on the corner, which
       were not swept.
     - WE and RE of one word are not asserted in the same read phase.
     - The timing rules of ``doc/array.md`` state the rule. The
       behavioural Verilog returns X on every bit of Q once WE and RE of
       one word have both been high in one read phase, in either order,
       until PRE_N falls. ``tests/test_verilog.py::test_x_case`` drives
       both orders and WE high earlier in the same read phase, and
       ``test_read_phase_edges`` shows that WE in the precharge or in an
       earlier read phase gives no X. The planted fault
       ``verilog_read_during_write`` drops the rule and makes
       ``test_x_case[read_during_write]`` fail. Not built yet: the
       datasheet's statement of the rule.

The figures of this table come from one run of ``python3
benches/review/run.py`` on 2026-12-25, at schematic level with lumped
loads. ``benches/review/README.md`` gives the method and its limits.

Findings from the layout
------------------------

These cases came up while the bitcell was drawn with Magic's generated
devices.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - medium
     - The first sizes put a 0.42 um pull-down beside a 0.55 um access
       device on one diffusion. Where their contacts coincide, the wider
       diffusion ends exactly at the narrower gate's edge, and Magic's full
       rules flag poly.4 (poly spacing to diffusion, 0.075 um). Separate
       contacts with a diffusion bridge cost 0.68 um of width, which takes
       the bitcell past 12 um2.
     - PD0 and PD1 are 0.55/0.15, like PG0 and PG1. The write margin
       depends on PG against PU, which keep their first sizes.
     - The schematic carries the new size, and ``signoff run
       signoff/onarow.toml`` passes drc and lvs of onarow_bitcell8t with
       it. ``benches/review/pd_width.sp`` gave a write margin at fs_27 of
       270.5 mV with PD at 0.55 against 277.6 mV with PD at 0.42, with the
       pull-ups at 0.42/0.20 in both (schematic, ``python3
       benches/review/run.py``, 2026-12-25). The hold and write rows on the
       extracted cell are met (``doc/bitcell.md``).
   * - L2
     - low
     - The cross-coupling of a single n row and p row needs the two gate
       ties to cross. li alone can't make both ties beside the drain
       columns at one contacted pitch of 0.44 um.
     - The ties sit at two heights between the rows, and the n and p drains
       of each inverter are joined on met2, which leaves met1 free for the
       RWL track. The pair is therefore not point-symmetric.
     - ``signoff run signoff/onarow.toml``, drc and lvs of
       onarow_bitcell8t and onarow_tile8t_2x2.
   * - L3
     - low
     - DR8 assumes that neighbours share bitline contacts across the cell
       outline. The drawn bitcell runs its diffusion along the word, so a
       bitline contact could only be shared with the next bit, which would
       short two bitlines.
     - No diffusion crosses the outline, and neighbours share only rails,
       wells and implants. An edge cell then never sits on a live bitline
       diffusion. The dummy edge cells and the 9x15 array stay in the plan.
     - drc and lvs of onarow_tile8t_3x3, which holds both seams in each
       direction, and of onarow_core8t_9x15, whose dummy edge cells repeat
       the bitcell's diffusion without touching a bitline (run at commit
       b392168). The 9x15 array is not built yet.
   * - L4
     - medium
     - The keeper's removal does not fail keep_ok. The review's droop of
       RBL to VDD/2 in 4.7 us used an ideal precharge switch. The drawn
       precharge pfet (0.84/0.15) leaks about as much as the column's 15
       cells when it is off, so without the keeper RBL settled 64 mV below
       VDD at ff_125 within 5 us, and Q peaked at 0.6 mV.
     - The keeper stays, sized as planned. The column bench also ties RBL
       to VDD and to 150 mV below it after the hold window, and its
       keeper_ratio (keeper current over the column's leak) is held to at
       least 10 at ff_125, the bound that the keeper was sized to. Its
       keeper_share (keeper current over the read current) is held to at
       most 0.2 at ss_n40.
     - The ``keeper_removed`` ``[[fault]]`` of ``signoff run
       signoff/onarow.toml`` fails column_keeper (2.05 against at least
       10). A probe of the same patch with ``signoff sim`` at every corner
       and both supplies kept Q below 1 mV in every hold window (RBL at
       worst 0.889 V at sf_27 and 1.0 V), so the fault can't fail keep_ok
       as the issue asked, and keep_ok alone does not show the keeper.
   * - E1
     - low
     - onarow_dummy_edge labelled neither VDD nor VSS, so signoff could
       not extract it or compare it alone.
     - VDD and VSS are labelled on its met1 rails.
     - lvs and pex of onarow_dummy_edge (commit c3e6beb), and
       ``tests/test_tiler.py``.

Review of the first changes
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - A sizing that reaches 200 mV at fs_27 and 1.0 V blinds the planted
       pull-up fault, which then gives at least 256 mV at 1.2 V.
     - PU 0.42/0.20 with PG and PD unchanged, and the 1.0 V write row
       stays an unmet stretch row with its best figure.
     - The sizing study (``make sizing``, schematic, 2026-12-25, table in
       ``doc/bitcell.md``) scanned 24 sizings at the nine corners. PU
       0.42/0.20 with PG and PD at 0.55/0.15 gave 269.6 mV at 1.2 V,
       145.2 mV at 1.0 V and 170.5 mV with the fourfold pull-up, and
       ``tests/test_sizing.py`` reruns two of its candidates at fs_27 in CI.
       On the extracted cell, ``signoff run signoff/onarow.toml`` at commit
       dc118c7 gave a worst write margin of 266.7 mV (fs_27), and the
       ``pullup_widened`` ``[[fault]]`` (PU 1.68/0.20) 170.6 mV at fs_27,
       so spec:write_margin fails by 29.4 mV. write_margin_1v0 is 142.5 mV
       at fs_27 and stays in ``signoff/pending`` with the three attempts
       below.
   * - K2
     - medium
     - netgen with the kit's set-up keeps tied-off dummy devices, so
       every array with dummy edge cells would fail LVS.
     - The tiler writes the dummies into the array schematic, or the edge
       cells have no poly over diffusion.
     - The dummies have poly over diffusion, so ``xschem/core.py``
       writes them into the core's schematic. signoff lvs of
       onarow_core8t_9x15 matches with them (run at commit b392168). A
       probe against the same schematic without the dummies failed with
       "pfet_01v8: 271 in the layout, 270 in the schematic", because the
       dummies' pull-ups, whose gates sit on VSS, were kept as one merged
       device while their fully shorted nfets were dropped. The choice is
       described in ``doc/bitcell.md``. ``xschem/array.py`` writes the
       dummies of the ring into every array schematic
       (``tests/test_array_schematic.py::test_instance_counts_per_kind``),
       and signoff lvs of onarow_array8t_8x8, onarow_array8t_9x15 and
       onarow_array8t_16x16 matches at commit 2d27275.
   * - K3
     - medium
     - At ss_n40 and 1.0 V, D had to be held 18 ns, and a pattern bench
       that changes D exactly at t_hold passes or fails by one time step.
     - t_hold(D) is defined by a stored-node excursion below 10% of VDD,
       and the pattern bench changes D at t_hold plus 20%.
     - ``make timing`` searches t_hold(D) by that definition (S and SB of
       all 16 bits of word 15 stay within 10% of VDD of their rails) and
       t_pulse(WE) on the extracted 16x16 array at tt_27, fs_27, ss_n40 and
       ff_125 at 1.2 V and at tt_27 and ss_n40 at 1.0 V, and writes
       ``doc/write_timing.csv`` (run of 2026-12-25). At ss_n40 t_hold(D) is
       1.3 ns at 1.2 V and 25.5 ns at 1.0 V, and t_pulse(WE) 1.65 ns and
       30.5 ns. The pattern bench takes the row of its own corner and
       supply, changes D 1.2 x t_hold(D) after WE falls and holds WE for
       1.2 x t_pulse(WE) (``tests/test_pattern_bench.py`` parses the
       deck's edges back), at ss_n40 at both supplies among its corners.
       ``tests/test_write_timing_runs.py`` reruns the ss_n40 row at 1.2 V
       with 1.2 times and half of each figure. Not built yet: the Liberty
       hold and pulse-width tables (view:liberty and view:datasheet in
       ``signoff/pending``).
   * - K4
     - medium
     - A column hold window of 100 us with a 25 ps step would cost about
       3,700 s.
     - A 20 us window with a 5 ns maximum step.
     - The column bench (``xschem/column_bench.sch``) runs its 20.4 us
       keep part with a 5 ns maximum step and its 50 ns swing part with
       25 ps, and ``tests/test_column_bench.py::test_deck_shape`` holds
       both steps and the window's length. One run of both parts took 4.5
       to 7.2 s per corner and supply on one thread, 100 s for the 18 runs
       (ngspice alone on signoff's decks, 2026-12-25). ``doc/ci_budget.md``
       counts the column's 18 runs at 7.0 s each from the whole signoff run
       of 2026-12-25.
   * - K5
     - low
     - The area budget was stale for PG and PD at 0.65 um.
     - The budget states 11.45 um2 for the drawn cell.
     - The bitcell_area row of ``signoff run signoff/onarow.toml``:
       11.449 um2 with the final sizes (PU 0.42/0.20, PG and PD 0.55/0.15)
       in the run at commit dc118c7. A copy of the cell drawn with PG and
       PD at 0.65/0.15 (every row above the n row raised by 0.10 um,
       outside the repository) measured 11.825 um2 in the same check,
       against the budget's 11.83 um2.

Review of the periphery plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - A pattern run on "rc" takes about 35 min, past signoff's 30 min
       limit for one run.
     - The arrays are signed off on signoff's default "c", and the
       crossings study compares "rc" outside CI.
     - ``signoff/onarow.toml`` lists the three arrays with no parasitics
       key, so drc, lvs, pex and the smoke transient run on "c" (run at
       commit 2d27275). Not built yet: the crossings study on "rc".
   * - P2
     - high
     - The budget priced the 1.0 V pattern runs at the 1.2 V cycle, and a
       1 us wtrip ramp at 25 ps costs about 29 min.
     - Every array run is counted at its own length, with a 100 ps step
       for slow pattern cycles and a 1 ns step for the wtrip ramp.
     - ``doc/ci_budget.md``, from the smoke transient and an operating
       point of the extracted 16x16 array, counts every array run at its
       own length and step. The pattern bench takes its cycle from the
       supply (10 ns at 1.2 V and 140 ns at 1.0 V, from the ss_n40 rows of
       ``doc/write_timing.csv``) with a 100 ps step at 1.2 V and 500 ps at
       1.0 V, and the wtrip ramp uses a 1 ns step. The searches of
       t_hold(D), t_pulse(WE) and t_setup(PRE_N) run outside CI through
       ``make timing``. Both steps of the pattern were checked against a
       25 ps step at ss_n40 outside CI, with the same 24 good cycles and
       accesses within 8.8 ps (1.2 V) and 45.3 ps (1.0 V) (``doc/array.md``,
       Pattern bench). In M15 a pattern run took 242 to 254 s at 1.2 V
       and 427 to 473 s at 1.0 V, and a wtrip run 49 to 60 s, and the
       locked rows add up to 41.5 min on 2 cores.
   * - P3
     - medium
     - Pending reasons asked for D to change exactly at t_hold(D) and for
       a longest read phase, which the keeper removes.
     - The reasons are narrowed when the column lands.
     - ``signoff/pending`` after the column: proof:pattern_24_cycles changes
       D at t_hold(D) plus 20%, view:datasheet gives the keeper's hold of a
       read of 0 over 20 us at ff_125 in place of a longest read phase, and
       cell:periphery and cell:onarow_array8t_16x16 no longer ask for one.
       With the arrays built, cell:periphery is dropped. With the write
       timing measured and the pattern bench built,
       cell:onarow_array8t_16x16 and proof:pattern_24_cycles are dropped,
       and the pattern bench changes D at 1.2 x t_hold(D).
   * - P4
     - low
     - Write drivers at the 3.76 um bit pitch leave neighbouring n-wells
       0.62 um (buf_4) and 1.08 um (inv_4) apart, under the 1.27 um
       spacing, each needing its own tap.
     - Continuous n-well, implant and rail strips in each write-driver
       row, and ``onarow_welltap`` drawn to the gap.
     - onarow_welltap is drawn 0.92 um wide for the 1.0 um gap beside a
       buf_4, and ``welltap.build`` first drew any multiple of the 0.46 um
       site.
       Its n-well reaches 0.19 um past both sides, so it overlaps a
       neighbour's well across that gap, and its implants continue the
       hd row's nsdm and psdm bands. It passes signoff drc and pex, and
       ``tests/test_welltap.py`` stands in for the lvs that signoff
       refuses on a cell with no device and checks the implant spacing
       against buf_4 and inv_4. A probe row of buf_4, the strip and inv_4,
       abutted and flipped, passed signoff's drc on 2026-12-25. The
       write-driver rows of every array carry continuous n-well, nsdm,
       psdm, li and met1 strips, and the strip is now drawn to any width on
       the 5 nm grid from 0.92 um, so that it fills the 1.0 um and 1.92 um
       gaps between drivers. signoff drc of the 8x8, 9x15 and 16x16 arrays
       passes at commit 2d27275.

Review of the array benches and views
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - A pattern cycle that asked every Q to sit on its value for the whole
       read window would count no cycle as good, because a 1 appears only
       after the access time.
     - A bit written 0 keeps Q below VDD/2 for the whole window, and a bit
       written 1 rises inside it and stays high until RE falls.
     - The pattern bench judges every counted cycle by this rule, and
       ``tests/test_pattern_bench.py`` holds a 1 that rises late or never,
       a 1 that falls back before RE falls, and a 0 that glitches past
       VDD/2 inside the window and just outside it, in both corner words.
       The read bench judges read_ok by the same rule
       (``tests/test_read_bench.py::test_read_back_either_side_of_half_the_supply``).
   * - V2
     - high
     - Verilog ports as buses cannot link against a LEF and a ``.subckt``
       whose ports are scalars.
     - Ports named exactly as the ``.subckt`` ports, held equal by a test.
     - ``onarow/views/verilog.py`` writes scalar ports in the order of the
       ``.subckt`` line and stops when they differ from the size in the
       cell's name. ``tests/test_views_names.py`` holds the Verilog ports
       equal to the ``.subckt`` ports for all 81 sizes, and the Verilog,
       ``.subckt``, LEF and symbol names equal for the 8x8, 9x15 and 16x16
       arrays, and it shows that a swapped pair and a bus are seen.
       ``tests/test_lef.py`` holds the LEF pins of every listed cell and
       of a 10x12 array from the tiler equal to the ``.subckt`` ports.
       ``tests/test_verilog.py::test_yosys_reads_every_size`` compares the
       ports that Yosys reads with the ``.subckt`` ports of every size.
       ``tests/test_openroad.py::test_top_links_every_pin`` links a top
       module that instances each listed array by its scalar pins against
       the array's LEF in OpenROAD and finds every pin connected, and a bus
       port or a wrong pin name leaves a pin unconnected.
   * - V3
     - medium
     - The wtrip comparison expected the cost of the rejected buf_1 and
       inv_1 drivers.
     - The test takes a cost between 0 and 30 mV at fs_27.
     - ``tests/test_array_write.py::test_write_path_costs_little_margin`` runs the
       wtrip and write benches at fs_27 through ``signoff sim`` and requires
       the bitcell's margin less the array's between 0 and 30 mV. The
       cost was 7.1 mV at fs_27 and 1.2 V and 4.8 mV at 1.0 V (M15 and
       the test's own run), and 2.3 to 9.6 mV at the other corners at
       1.2 V.
   * - V4
     - medium
     - The array's slower swing was credited to RWL delay along the word,
       but on "c" extraction RWL is one node.
     - The array's swing is compared with a column run whose RWL ramps at
       the array driver's rise time, within 30%.
     - ``tests/test_array_read.py::test_array_swing_matches_a_column_with_the_driver_edge``:
       at ss_n40 and 1.2 V the read bench gives swing_ns 0.296 ns with
       RWL15 rising in 0.442 ns from 10% to 90% of VDD through the buf_16,
       and the column bench's swing part with a linear 0.553 ns ramp gives
       0.277 ns (ratio 1.069). With its own 50 ps edge the column gives
       0.114 ns. The same test holds access_ns (1.600 ns) against the
       array's RE to RWL delay plus the ramped column's access (1.482 ns),
       in a run of 2026-12-26. With the buf_4 the figures were 0.541 ns
       against 0.518 ns and 2.349 ns against 2.174 ns.
   * - V5
     - low
     - signoff counts li1 as a metal, so a LEF with OBS only on met1 to
       met3 fails its cover check.
     - OBS on li1, met1, met2 and met3.
     - ``onarow/views/lef.py`` covers every listed cell's outline with
       OBS on li1, met1, met2 and met3, clear of the pins. signoff's lef
       check passes on all 12 cells with no metal under no PIN or OBS
       (``signoff run`` at commit c3e6beb on 2026-12-26). The planted fault
       ``lef_li1_uncovered`` leaves li1 out, and the lef check then failed
       its cover item on every cell in a probe on a copy of the project.
       The OBS keeps the wide-metal spacing from each pin (0.28 um on met1
       and met2), because at 0.14 um OpenROAD's pin access found no access
       point on four or five signal pins of each array
       (``tests/test_openroad.py``, and the planted fault
       ``lef_obs_too_close``).
   * - V6
     - medium
     - A read-0 RBL beside a falling neighbour droops by up to 269 mV, and
       no bench measured the margin left to the read inverter.
     - The read bench holds read-1 beside read-0 bits in both orders and
       prints read0_margin_mv, gated at 100 mV at every corner at 1.2 V.
     - The read bench on the extracted 16x16 array, row read0_margin: the
       least margin is 255 mV at fs_27 and 1.2 V, where the inverter
       switches at 726 mV, and 152 mV at fs_27 and 1.0 V (stretch row
       read0_margin_1v0), in ``signoff run signoff/onarow.toml`` at commit
       eea632f. The row is met at all nine corners, so no layout change was
       needed. ``tests/test_read_bench.py::test_margin_is_the_least_read_0_rbl_in_both_orders``
       holds the least of two read-0 bits in either order, and
       ``tests/test_array_read.py::test_read0_droop_and_switching_point_at_one_point``
       holds the droop at ss_n40 (266.5 mV) against the charge shared over
       the extracted 5.519 fF coupling (346.4 mV) and the switching point
       against a second sweep.
   * - V7
     - medium
     - With PRE_N and RE rising together, the buffered PRE_N crossed VDD/2
       after RWL, so the precharge fought the start of every read.
     - PRE_N rises a stated lead before RE, and t_setup(PRE_N) is measured
       with t_hold(D).
     - The read bench leads RE15 by 2 ns at 1.2 V and 40 ns at 1.0 V, and
       prints no figure unless the buffered PRE_N is at 90% of VDD or more
       from RWL15 at 10% of VDD to the end of the window
       (``tests/test_read_bench.py::test_buffered_pre_n_either_side_of_ninety_percent``
       and ``test_buffered_pre_n_dipping_inside_the_window``). The least
       spare time is 1.484 ns at ss_n40 and 1.2 V and 29.73 ns at ss_n40
       and 1.0 V (pre_margin_ns, ``signoff run`` of 2026-12-26 at commit
       418341a). ``make timing`` searches t_setup(PRE_N), the least lead
       after which the buffered PRE_N reaches 90% of VDD before RWL15
       crosses VDD/2: 0.328 ns at ss_n40 and 1.2 V and 6.719 ns at ss_n40
       and 1.0 V with the buf_16 on PRE_N (``doc/write_timing.csv``,
       2026-12-26), against 0.953 ns and 19.375 ns with the buf_4 before
       it. The lead computed from the two buffers' delays lies inside the
       search's final bracket at every corner and supply, and
       ``tests/test_write_timing_runs.py`` holds it at ss_n40. The pattern
       bench leads RE by t_setup(PRE_N) plus 20%. The read bench's leads of
       2 ns and 40 ns exceed both.
   * - V8
     - low
     - Nine wtrip runs at 1.0 V and a 1.0 V read at 25 ps would bring CI
       near 59 min on 2 cores.
     - The 1.0 V read uses a 100 ps step, the leak is read from operating
       points with held stored nodes, and wtrip runs at 1.0 V only at
       fs_27 and ss_n40.
     - The read deck steps at 100 ps below 1.1 V, and the leak deck runs two
       DC sweeps of two points. The seconds of each run are in
       ``doc/ci_budget.md``, from ``python3 doc/run_seconds.py leak read``
       on M14 (commit fbc9949, 8 cores): 17.7 s for a leak run and 50.0 s
       for a read run at 1.2 V, 12.2 s and 72.3 s at 1.0 V. The wtrip
       stretch row at 1.0 V runs at fs_27 and ss_n40 only. In M15 a
       wtrip run took 49 to 60 s, 590.6 s for all eleven.
   * - U1
     - medium
     - ``doc/array.md`` gave a read of 1's hold without mismatch as a
       bound, access_ns without saying Q is unloaded, and no least
       precharge.
     - Now stated, with the least precharge.
     - Pattern bench's precharge; no bench loads Q or adds mismatch.

Review of the Liberty, datasheet and crossings plan
---------------------------------------------------

These findings keep the identifiers L1 to L5 of the review of the Liberty,
datasheet and crossings plan. They are not the layout findings L1 to L4
above.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - After a read of 1, RBL floats low with the precharge device and the
       keeper both off, so Q stays 1 from RE falling until PRE_N falls. The
       behavioural Verilog gave Q = 0 as soon as RE fell, and nothing stated
       that PRE_N must not fall before RE.
     - The Verilog holds Q, the OR of every word read in the read phase,
       from RE falling until PRE_N falls. ``doc/array.md`` (Operation and
       Timing rules) states the hold and that PRE_N must not fall before
       RE. The column bench measures how long the hold of a read of 1
       lasts. The Liberty half (Q as a state, the non-sequential hold of
       PRE_N against RE) is not built yet.
     - ``tests/test_verilog.py`` with ``tests/cases/verilog_rules.v``: Q
       held 2 ns after every read and 20 ns after the hold cases, two reads
       one after the other in both orders, and PRE_N falling. The column
       bench's hold1_us (``signoff sim signoff/onarow.toml column`` at all
       nine corners and both supplies, 2026-12-26): 0.708 us at ff_125 and
       1.2 V, 0.834 us at 1.0 V, 10.3 us at ss_125, 63 to 90 us at ff_27 and
       fs_27, and beyond the 200 us window at the other corners.
       ``tests/test_column_hold.py`` compares the ff_125 figure with a hand
       figure from C_RBL (19.05 fF) and the current that charges the
       floating RBL (20.85 nA at 0.342 V): 0.646 us, a ratio of 1.095
       against a window of 0.7 to 1.4.
   * - L2
     - high
     - The models check's cost per corner is not known.
     - One 16x16 corner is timed on 2 cores before CI's corners are chosen.
     - Not built yet.
   * - L3
     - high
     - A constraint test at the Liberty value and at half of it cannot
       judge every constraint.
     - Each constraint passes at its value plus 20%, and PRE_N's lead and
       hold are judged by their own criteria.
     - Not built yet.
   * - L4
     - medium
     - ``doc/write_timing.csv`` is keyed by corner and supply only.
     - The table gains an array column and a t_setup(D) column.
     - Not built yet.
   * - L5
     - low
     - Only three of the 81 Verilog sizes will have Liberty files.
     - Only sizes with Liberty files carry a ``specify`` block.
     - Not built yet.

The 1.0 V write row
-------------------

The stretch row write_margin_1v0 asks for 200 mV at every corner at 1.0 V.
With the final sizes the extracted cell gives 142.5 mV at fs_27 and at
least 232 mV at the other corners (``signoff run signoff/onarow.toml`` at
commit dc118c7). Three attempts were made to raise the fs_27 figure. The
first and third come from the sizing study (schematic, ``python3
benches/sizing/sizing.py --publish doc``, 2026-12-25), and the second was
also drawn and extracted. Every attempt that gains at 1.0 V hides the
planted pull-up fault, so none is taken, and stretch:operation_1v0 stays
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 18 18 22

   * - Attempt
     - Sizing
     - fs_27, 1.0 V
     - Fourfold pull-up, worst at 1.2 V
     - Outcome
   * - 1
     - A longer pull-up, PU 0.42/0.35 with PG and PD at 0.55/0.15
     - 193.8 mV
     - 252.4 mV at fs_27
     - misses 200 mV, and the fault passes the row
   * - 2
     - A wider access device and pull-down, PG and PD at 0.65/0.15 with
       PU 0.42/0.20, drawn with every row above the n row raised by
       0.10 um (``benches/sizing/wide_access.patch``) and extracted by
       signoff in a copy outside the repository
     - 165.4 mV extracted (168.0 mV schematic)
     - 202.9 mV extracted at fs_27 (202.0 mV schematic)
     - misses 200 mV, and the fault passes the row. The cell gives
       294.2 mV at 1.2 V and measures 11.825 um2.
   * - 3
     - A stronger access device than pull-down, PG 0.75/0.15 with PD
       0.55/0.15 and PU 0.42/0.20, which needs a diffusion jog at each
       shared contact (footprint estimated, not drawn)
     - 189.5 mV
     - 235.4 mV at fs_27
     - misses 200 mV, the fault passes the row, and the estimated
       12.69 um2 exceeds the area row

The only sizings of the study that reach 200 mV at 1.0 V join a longer
pull-up to a wider access device (PU 0.42/0.30 with PG and PD at 0.65, or
PU 0.42/0.35 with PG and PD at 0.60 or 0.65). They give 204.1 to
215.5 mV and leave the fourfold pull-up at 261.2 mV or more, so the fault
would not be caught (K1). The best 1.0 V figure of a sizing that keeps the fault caught is
145.3 mV (PU 0.42/0.18 with PG and PD at 0.60/0.15, schematic), and the
best on an extracted cell is the final cell's 142.5 mV.

The read wordline driver
------------------------

The stretch row rbl_swing_1v0 asks for the 150 mV swing of the read bitline
within 3 ns at every corner at 1.0 V. With a buf_4 on RWL the extracted
16x16 array gave 9.135 ns at ss_n40, and 1.408 ns or less at the other
corners, because the buf_4 took 26.3 ns to raise RWL15 from 10% to 90% of
VDD there. The swing is timed from RWL15 at VDD/2, so it follows the part of
the edge above that level, and it fell with the rise time in every run
below. Three attempts were made, in order of the width that they add. Each
is kept as a patch in ``benches/drivers/`` and was built in a copy of the
repository, where ``signoff run signoff/onarow.toml --only drc,lvs,pex``
passed drc, lvs and pex of the 8x8, 9x15 and 16x16 arrays (only the
well-tap's tool: row open), and ``signoff sim signoff/onarow.toml read leak``
ran both benches at all nine corners at 1.2 V and 1.0 V (2026-12-26). The
PRE_N buffer takes the RWL driver's cell in every attempt, because both
drive a wordline's worth of gates. None meets the row, so
stretch:operation_1v0 keeps it in ``signoff/pending`` with the best figure,
3.147 ns.

The table is printed by ``python3 benches/drivers/table.py`` from those runs.
Widths and areas are those of onarow_array8t_16x16. t_setup(PRE_N) is the
lead of PRE_N over RE15 after which the buffered PRE_N reaches 90% of VDD as
RWL15 crosses VDD/2, taken from the delays of the two buffers in the read
run at ss_n40. For the buf_4 this gives 0.939 ns and 19.25 ns against
0.953 ns and 19.375 ns from the bisection of ``make timing`` of 2026-12-25,
so the two agree within the search's resolution of 25 ps and 500 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Figure
     - buf_4 (before)
     - 1: buf_8
     - 2: clkbuf_16
     - 3: two clkbuf_16
     - buf_16 (kept)
   * - Width added, width (um)
     - 0, 78.92
     - 2.76, 81.68
     - 6.44, 85.36
     - 16.56, 95.48
     - 7.36, 86.28
   * - Area per bit (um2)
     - 20.82
     - 21.55
     - 22.52
     - 25.19
     - 22.77
   * - swing_ns, 1.0 V: ss_n40, ss_27, sf_27
     - 9.135, 1.408, 0.735
     - 5.913, 0.973, 0.543
     - 4.042, 0.753, 0.419
     - 3.147, 0.640, 0.352
     - 4.200, 0.747, 0.427
   * - swing_ns, ss_n40, 1.2 V
     - 0.541
     - 0.382
     - 0.298
     - 0.254
     - 0.296
   * - access_ns, 1.0 V: ss_n40, ss_27, sf_27
     - 28.561, 5.118, 3.919
     - 18.597, 3.923, 2.805
     - 13.395, 3.734, 2.253
     - 10.883, 3.478, 1.978
     - 13.569, 3.392, 2.250
   * - access_ns, ss_n40, 1.2 V
     - 2.349
     - 1.829
     - 1.728
     - 1.617
     - 1.600
   * - read0_margin_mv, fs_27: 1.2 V, 1.0 V
     - 255.2, 152.4
     - 255.3, 152.3
     - 255.3, 152.2
     - 255.4, 152.2
     - 255.4, 152.3
   * - t_setup(PRE_N), ss_n40: 1.2 V, 1.0 V (ns)
     - 0.939, 19.25
     - 0.528, 10.85
     - 0.327, 6.417
     - 0.232, 4.473
     - 0.327, 6.693
   * - Binding rows at 1.2 V
     - all held
     - all held
     - all held
     - all held
     - all held

The first two attempts are single cells. The third places two clkbuf_16 in
parallel in each wordline row, a welltap apart, because a row of 18.4 um
outgrows the 15 um tap distance (Magic's LU.2 and LU.3 flagged the first
layout without it), with their A pins tied on met2 between the WWL and RWL
tracks. Before it was drawn, a copy of the clkbuf_16 attempt's extracted
deck with a second clkbuf_16 from the kit's schematic netlist on RWL15 gave
2.698 ns at ss_n40 and 1.0 V. The drawn pair gave 3.147 ns, because the
second cell's own extracted output wiring adds load that the schematic cell
lacks (RWL15 rose in 6.37 ns against 5.21 ns). A buf_12 was also run at
ss_n40 only (4.746 ns at 1.0 V, access 1.676 ns at 1.2 V), between the first
two attempts.

Each added cell brings its own output capacitance, so the rise time falls
more slowly than the drive grows. The rise times of one and two clkbuf_16
(8.87 ns and 6.37 ns) fit 5.0 ns / n + 3.87 ns for n cells, which gives
about 5.5 ns for three, and the swing of the two attempts moves by 0.36 ns
per ns of rise, which puts three clkbuf_16 near 2.85 ns. Three cells and two
welltaps would add 26.7 um to the array's width, a third of the 16x16 array,
so that arrangement was not built.

Since no attempt meets the row, the array keeps the driver with the best
1.2 V figures that holds every binding row. The buf_16, run in full beside
the attempts, gives the shortest
access at 1.2 V at eight of the nine corners (1.600 ns at ss_n40, against
1.617 ns for the pair of clkbuf_16), holds every binding row, and adds 9.2 um
less width than the pair. Its swing at 1.2 V (0.296 ns at ss_n40) lies an
order of magnitude inside the rbl_swing row, as every attempt's does. At
1.0 V it misses rbl_swing_1v0 at ss_n40 only (4.200 ns) and the project's
stretch row read_access_1v0 at ss_27 (3.392 ns) and ss_n40 (13.569 ns). Its
PRE_N buffer cuts t_setup(PRE_N) at ss_n40 to about a third.

Planted faults out of reach
---------------------------

The fault "read stack shortened until the leak ratio fails" would need a
read stack whose 15 unselected copies leak more than a tenth of the read
current. Three attempts were made in the characterisation study, each with
the shortest stack that the kit models (two nfet_01v8_lvt 0.42/0.15 in
series, the bitcell's own). The figures come from ``python3 -m
onarow.characterise --publish doc`` on 2026-12-25 and are kept in
``doc/characterisation_stack.csv``. None comes near the window of 10, so the
row fault:read_stack_shortened stays in ``signoff/pending`` as out of reach,
and the design is not changed.

.. list-table::
   :header-rows: 1
   :widths: 8 46 20 26

   * - Attempt
     - Stack and conditions
     - Least ratio
     - Where
   * - 1
     - L = 0.15 um at every corner at 1.2 V, the hottest fast corner
       leaking most (283.7 pA a stack at ff_125)
     - 1.25e4
     - ff_125, read current 53.2 uA
   * - 2
     - L = 0.15 um at every corner at 1.0 V, where the read current falls
       faster than the leak
     - 7538
     - ff_125, read current 28.5 uA
   * - 3
     - L = 0.15 um, the least read current of any corner and supply against
       15 times the greatest leak of any corner and supply, a pairing that
       no corner holds
     - 2634
     - read 11.2 uA at fs_27 and 1.0 V, leak 283.7 pA at ff_125 and 1.2 V

A fourth try at L = 0.14 um stopped in ngspice with "could not find a valid
modelname", because the kit's nfet_01v8_lvt bins start at 0.15 um. A run
that can't start is no catch. Every longer length gave a larger least ratio
at 1.2 V (1.31e4 to 2.04e4), so no legal length fails the window.
