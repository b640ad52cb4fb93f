# Bitcell sizing study

The write margin of onarow_bitcell8t is set by the access devices (PG0, PG1) against the pull-ups (PU0, PU1), and it is thinnest at fs_27. This study scans the write margin against the PU length and the PG and PD widths on the bitcell's schematic netlist at every corner of the specification, at 1.2 V and 1.0 V. It also takes the hold SNM at both supplies, the footprint from the floor plan, and the margin of the planted fault (pull-ups widened fourfold), and chooses one sizing by the targets below.

The rule chooses PU 0.42/0.20 with PG and PD at 0.55/0.15, the bitcell's sizes. Its worst write margin is 269.6 mV at 1.2 V and 145.2 mV at 1.0 V (both at fs_27), the fourfold pull-up gives 170.5 mV, and the area is 11.449 um2.

## Running the study

You need the bitcell netlist (`make netlists`), ngspice and the kit under `$PDK_ROOT`. Run the commands from the repository root.

| Command | What it runs | Time |
|---|---|---|
| `python3 benches/sizing/sizing.py --publish doc` | every candidate at all nine corners, then the choice, `doc/sizing.csv`, `doc/sizing_corners.csv` and `doc/sizing.png` | 3.5 to 6.5 min on 8 cores (209 s to 376 s in four runs) |
| `python3 benches/sizing/sizing.py --corners fs_27,tt_27 --candidates 0.20:0.55,0.20:0.65:0.55` | a short form, which prints the table and makes no choice | about 10 s |
| `python3 -m pytest -q tests/test_sizing.py` | the tests, among them a short run of PU 0.42/0.15 and 0.42/0.20 at fs_27 | about 11 s |

A candidate is given as `L:PG` (PD as wide as PG) or `L:PG:PD` in um, and it must be one of the study's candidates. `--jobs` sets the number of ngspice runs at once (at most the number of cores) and `--out` the folder of the run folders (`build/sizing/` by default). `--publish` is refused for a short form, because the published tables must hold every corner. The command ends with exit status 1 if a deck fails, a table can't be read, or no candidate meets every target.

`doc/sizing.csv`, `doc/sizing_corners.csv` and `doc/sizing.png` are written by `python3 benches/sizing/sizing.py --publish doc`, as the first line of each table says. The short run of the tests must agree with `doc/sizing_corners.csv` within 1 mV at fs_27, so you must publish again after any change to the decks or the bitcell's schematic.

## Candidates

The PU width stays 0.42 um, and PG and PD stay 0.15 um long.

| PU L (um) | PG W (um) | PD W (um) |
|---|---|---|
| 0.15, 0.18, 0.20, 0.22, 0.25, 0.30, 0.35 | 0.55, 0.60, 0.65 | as PG |
| 0.20 | 0.65 | 0.55 |
| 0.20 | 0.75 | 0.55 |
| 0.15 | 0.75 | 0.55 |

## Decks

The runner reads the `onarow_bitcell8t` subcircuit from `build/spice/onarow_bitcell8t.spice` and writes one renamed copy per candidate, and one with the pull-ups four times as wide (1.68 um) for the fault. Only W and L of PU0, PU1, PD0, PD1, PG0 and PG1 change. The diffusion areas, perimeters and nrd = nrs = 0.29/W of the schematic are expressions of W, so they follow the new width. A netlist that lacks one of the six devices, or a device line without exactly one W= and one L=, stops the study.

Every corner has one deck holding every candidate, because loading the models takes about 5 s per ngspice start. The deck loads `sky130.lib.spice` of the kit's combined library at the corner's process and sets its temperature, gmin = 1e-15 and KLU. Each deck runs with one thread in its own folder under `build/sizing/`, where the kit's `spinit` is copied as `.spiceinit` so that ngspice starts with the settings that signoff gives the benches. The decks hold no random source, so every run gives the same figures.

| Instance | Supply | Set-up | Figure |
|---|---|---|---|
| write | 1.2 V and 1.0 V | WBL and RWL at 0 V, WBLB and RBL at the supply, S at the supply and SB at 0 V by `.ic`, WWL from 0 V at 10 ns to the supply at 1010 ns, `tran 1n 1060n` | write margin, the supply less the WWL level at which S last falls below SB |
| fourfold pull-up | 1.2 V | as the write instance | write margin of the fault |
| hold | 1.2 V and 1.0 V | WWL and RWL at 0 V, the bitlines at the supply, the swept node through 1 mOhm and the other behind 1e15 Ohm, swapped by `alter` for the second sweep | hold SNM, the smaller lobe of the butterfly |

The instances of a deck share one time axis, so the transient is capped at a step of 0.1 ns. With the bench's own cap of 1 ns, a deck of two candidates and a deck of all 24 gave trips up to 0.9 mV apart at fs_27, and with 0.1 ns they agree to 0.01 mV. The cap moves the margins by up to 1.2 mV against the 1 ns bench (233.4 mV against 234.2 mV for PU 0.42/0.15 at fs_27).

One DC source sweeps 0 V to 1 V in 400 steps, and a voltage-controlled source per supply scales it to 1.2 V and 1.0 V, so every hold instance sees 400 steps from 0 V to its own supply. The figures are taken with `onarow.measure.write_trip.trip` and `onarow.measure.butterfly.lobes`, the same functions as the project's benches, from `wrdata` tables that are read with their exact column names. A table that is missing, short or garbled stops the study. A cell that does not end written has no margin. It fails its row and is never counted as a margin of zero.

## Targets

| Target | Limit | Reason |
|---|---|---|
| worst write margin at 1.2 V over the nine corners | at least 250 mV | 50 mV above the specification's row of 200 mV |
| worst margin of the fourfold pull-up at 1.2 V | at most 180 mV | the planted fault must fail the 200 mV row by at least 20 mV at one corner or more |
| least hold SNM at 1.2 V and at 1.0 V | at least 120 mV | the specification's rows at both supplies |
| area | at most 12 um2 | the specification's row |

A fourfold pull-up that does not flip fails the 200 mV row outright, so it counts as caught.

## Choice

Among the candidates that meet every target, those of the smallest area are kept, because the periphery is matched to the cell's pitch, and of these the one with the largest worst write margin at 1.0 V is chosen. A cell that does not flip at 1.0 V ranks below every margin. If no candidate meets every target, the runner names how many missed each one and exits with status 1.

Four candidates meet every target. The margin at 1.0 V rises with PU L and with PG and PD width, while the fourfold pull-up rises with them too, so the fault limit of 180 mV bounds how strong the access device can be against the pull-up. At PG and PD of 0.55 um the fault is caught up to L = 0.20 um, at 0.60 um up to 0.18 um, and at 0.65 um only at 0.15 um.

| PU | PG and PD | Worst at 1.2 V (mV) | Worst at 1.0 V (mV) | Fourfold (mV) | Area (um2) |
|---|---|---|---|---|---|
| 0.42/0.20 | 0.55/0.15 | 269.6 | 145.23 | 170.5 | 11.449 |
| 0.42/0.18 | 0.55/0.15 | 256.3 | 132.3 | 150.3 | 11.449 |
| 0.42/0.18 | 0.60/0.15 | 271.9 | 145.31 | 168.1 | 11.637 |
| 0.42/0.15 | 0.65/0.15 | 262.8 | 134.1 | 145.3 | 11.825 |

Two candidates keep the smallest area, and PU 0.42/0.20 gives the larger margin at 1.0 V of the two. PU 0.42/0.18 with PG and PD at 0.60/0.15 is 0.08 mV better at 1.0 V, which is below what the study resolves (a maximum step of 0.2 ns instead of 0.1 ns moves the trips by up to 0.2 mV), for 0.188 um2 more area and 0.05 um more cell height. PU 0.42/0.15 with PG and PD at 0.60/0.15 misses the 250 mV target by 0.26 mV (249.74 mV). Note that no candidate that meets the fault limit reaches the 200 mV stretch row at 1.0 V. The best of them gives 145 mV at fs_27.

## Results

Each figure is the worst over the nine corners, and the corner is given in parentheses. The write margins and the fourfold pull-up are worst at fs_27 in every row. `doc/sizing_corners.csv` holds every candidate at every corner.

| PU | PG W | PD W | Write, 1.2 V (mV) | Write, 1.0 V (mV) | Fourfold, 1.2 V (mV) | Hold, 1.2 V (mV) | Hold, 1.0 V (mV) | Area (um2) | Targets |
|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.55 | 0.55 | 233.4 (fs_27) | 109.9 (fs_27) | 110.7 (fs_27) | 447.6 (sf_27) | 346.5 (fs_27) | 11.449 | misses margin |
| 0.42/0.18 | 0.55 | 0.55 | 256.3 (fs_27) | 132.3 (fs_27) | 150.3 (fs_27) | 434.7 (sf_27) | 363.8 (sf_27) | 11.449 | every target |
| 0.42/0.20 | 0.55 | 0.55 | 269.6 (fs_27) | 145.2 (fs_27) | 170.5 (fs_27) | 428.2 (sf_27) | 357.7 (sf_27) | 11.449 | chosen |
| 0.42/0.22 | 0.55 | 0.55 | 280.8 (fs_27) | 156.0 (fs_27) | 186.5 (fs_27) | 422.9 (sf_27) | 352.7 (sf_27) | 11.449 | misses fault |
| 0.42/0.25 | 0.55 | 0.55 | 294.8 (fs_27) | 169.3 (fs_27) | 205.0 (fs_27) | 416.4 (sf_27) | 346.6 (sf_27) | 11.449 | misses fault |
| 0.42/0.30 | 0.55 | 0.55 | 307.4 (fs_27) | 182.2 (fs_27) | 232.6 (fs_27) | 408.1 (sf_27) | 337.6 (sf_27) | 11.449 | misses fault |
| 0.42/0.35 | 0.55 | 0.55 | 319.2 (fs_27) | 193.8 (fs_27) | 252.4 (fs_27) | 401.1 (sf_27) | 329.8 (sf_27) | 11.449 | misses fault |
| 0.42/0.15 | 0.60 | 0.60 | 249.7 (fs_27) | 123.4 (fs_27) | 129.7 (fs_27) | 446.7 (sf_27) | 353.4 (fs_27) | 11.637 | misses margin |
| 0.42/0.18 | 0.60 | 0.60 | 271.9 (fs_27) | 145.3 (fs_27) | 168.1 (fs_27) | 433.7 (sf_27) | 362.7 (sf_27) | 11.637 | every target |
| 0.42/0.20 | 0.60 | 0.60 | 284.8 (fs_27) | 158.0 (fs_27) | 187.8 (fs_27) | 427.2 (sf_27) | 356.6 (sf_27) | 11.637 | misses fault |
| 0.42/0.22 | 0.60 | 0.60 | 295.8 (fs_27) | 168.6 (fs_27) | 203.4 (fs_27) | 421.9 (sf_27) | 351.6 (sf_27) | 11.637 | misses fault |
| 0.42/0.25 | 0.60 | 0.60 | 309.4 (fs_27) | 181.7 (fs_27) | 221.5 (fs_27) | 415.4 (sf_27) | 345.5 (sf_27) | 11.637 | misses fault |
| 0.42/0.30 | 0.60 | 0.60 | 321.8 (fs_27) | 194.5 (fs_27) | 248.4 (fs_27) | 407.1 (sf_27) | 336.4 (sf_27) | 11.637 | misses fault |
| 0.42/0.35 | 0.60 | 0.60 | 333.4 (fs_27) | 206.0 (fs_27) | 267.8 (fs_27) | 400.1 (sf_27) | 328.6 (sf_27) | 11.637 | misses fault |
| 0.42/0.15 | 0.65 | 0.65 | 262.8 (fs_27) | 134.1 (fs_27) | 145.3 (fs_27) | 446.2 (sf_27) | 358.8 (fs_27) | 11.825 | every target |
| 0.42/0.18 | 0.65 | 0.65 | 284.4 (fs_27) | 155.6 (fs_27) | 182.7 (fs_27) | 433.2 (sf_27) | 362.2 (sf_27) | 11.825 | misses fault |
| 0.42/0.20 | 0.65 | 0.65 | 297.0 (fs_27) | 168.0 (fs_27) | 202.0 (fs_27) | 426.8 (sf_27) | 356.1 (sf_27) | 11.825 | misses fault |
| 0.42/0.22 | 0.65 | 0.65 | 307.7 (fs_27) | 178.5 (fs_27) | 217.2 (fs_27) | 421.4 (sf_27) | 351.1 (sf_27) | 11.825 | misses fault |
| 0.42/0.25 | 0.65 | 0.65 | 321.0 (fs_27) | 191.4 (fs_27) | 234.8 (fs_27) | 415.0 (sf_27) | 344.9 (sf_27) | 11.825 | misses fault |
| 0.42/0.30 | 0.65 | 0.65 | 333.2 (fs_27) | 204.1 (fs_27) | 261.2 (fs_27) | 406.6 (sf_27) | 335.9 (sf_27) | 11.825 | misses fault |
| 0.42/0.35 | 0.65 | 0.65 | 344.7 (fs_27) | 215.5 (fs_27) | 280.2 (fs_27) | 399.6 (sf_27) | 328.1 (sf_27) | 11.825 | misses fault |
| 0.42/0.20 | 0.65 | 0.55 | 301.1 (fs_27) | 172.2 (fs_27) | 209.5 (fs_27) | 428.2 (sf_27) | 357.7 (sf_27) | 12.297 (estimate) | misses fault and area |
| 0.42/0.20 | 0.75 | 0.55 | 321.6 (fs_27) | 189.5 (fs_27) | 235.4 (fs_27) | 428.2 (sf_27) | 357.7 (sf_27) | 12.688 (estimate) | misses fault and area |
| 0.42/0.15 | 0.75 | 0.55 | 289.4 (fs_27) | 156.7 (fs_27) | 183.3 (fs_27) | 447.6 (sf_27) | 346.5 (fs_27) | 12.688 (estimate) | misses fault and area |

![Worst write margin against PU length](../../doc/sizing.png)

The upper panel gives the worst write margin at 1.2 V (solid) and that of the fourfold pull-up (dashed) against PU L, one colour per PG and PD width, with the 200 mV row, the 250 mV target and the 180 mV fault line. The lower panel gives the worst margin at 1.0 V. The triangles are the candidates with PG wider than PD, and the star is the choice.

The hold SNM falls slowly with PU L (from 448 mV to 400 mV at 1.2 V over the scan), and every candidate keeps more than 320 mV at both supplies. A wider PG alone leaves the hold SNM unchanged, because PG is off during hold. A wider PG alone raises the write margin, but it raises the fourfold pull-up by more, and each of the three such candidates misses the fault limit and the area.

## Area

The area is not simulated. It comes from the bitcell's floor plan (`doc/bitcell.md`).

| Sizes | Width (um) | Height (um) | Basis |
|---|---|---|---|
| PG = PD = 0.55 um | 3.76 | 2.97 + 0.075 = 3.045 | floor plan, drawn at PU L of 0.15 and 0.20 um (11.449 um2), not drawn at other lengths |
| PG = PD = W | 3.76 | 3.045 + (W - 0.55) | floor plan, drawn at W = 0.65 um with PU L of 0.20 um (11.825 um2), not drawn otherwise |
| PG wider than PD = 0.55 um | 3.76 + 2 x 0.075 | 3.045 + (W of PG - 0.55) | estimate, not drawn |

The 0.075 um of the height is the n-well that reaches past the top edge. A longer pull-up moves the S and SB contacts of the p row outward by L - 0.15 um each, and the p row has room for that up to L = 0.45 um, so the width holds for every length here. The present drawing of the p row follows the rule only up to L = 0.20 um. A copy drawn at 0.35 um broke li.3 between the S and SB straps and the moved p-row contacts, and poly.2 between the widened gate and the access devices' end caps, so a longer pull-up needs those parts redrawn. `tests/test_sizing.py` holds the rule to the bounding box of the built bitcell at its own sizes. The n row already sits at the licon spacing from the contacts above and below it, so extra width of PG and PD adds to the height. When PG is wider than PD, the shared drain contact of each pull-down and access device needs a diffusion jog at least 0.075 um from the narrower gate (Magic's poly.4), which adds 2 x 0.075 um to the width. The runner refuses sizes outside this rule (PU L beyond 0.15 to 0.45 um, PD narrower than 0.55 um, or PG narrower than PD).

## Comparison with the earlier run

An earlier schematic run of the 6T core with ideal bitlines gave the figures below. All twelve agree with the study within 2.8 mV, and the 5 mV agreement is checked in the tests for PU 0.42/0.15 at 1.2 V and for the fourfold pull-up of PU 0.42/0.20.

| PU | PG and PD | Worst at 1.2 V, earlier (mV) | Study (mV) | fs_27 at 1.0 V, earlier (mV) | Study (mV) | Fourfold at 1.2 V, earlier (mV) | Study (mV) |
|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 0.55/0.15 | 231 | 233.4 | 110 | 109.9 | 111 | 110.7 |
| 0.42/0.20 | 0.55/0.15 | 269 | 269.6 | 146 | 145.2 | 172 | 170.5 |
| 0.42/0.15 | 0.65/0.15 | 260 | 262.8 | 134 | 134.1 | 146 | 145.3 |
| 0.42/0.20 | 0.65/0.15 | 296 | 297.0 | 168 | 168.0 | 203 | 202.0 |

The study's cell differs from the earlier core in its diffusion and series resistance (nrd = nrs = 0.29/W from the schematic) and in the read device RD, whose gate loads S. The earlier deck is not in the repository, so the remaining differences of up to 2.8 mV at 1.2 V are not traced to one cause. A single-instance run of the project's write deck at fs_27 with its 1 ns step gave 234.2 mV and 270.2 mV for PU 0.42/0.15 and 0.42/0.20, and 111.7 mV and 170.9 mV for their fourfold pull-ups. These lie within 1.0 mV of the study, which is the effect of the step cap.

## The drawn attempt

`wide_access.patch` redraws the bitcell with PG and PD at 0.65/0.15 and PU at 0.42/0.20, the second attempt at the 1.0 V write row in `doc/design_review.rst`. It raises every row above the n row by 0.10 um and widens the n row's implant, and it carries the new widths into the schematic. Its first lines say how to apply it to a copy. In a copy at commit dc118c7 it passed drc and lvs in `signoff run signoff/onarow.toml --only drc,lvs,spec`, and the extracted cell gave 294.2 mV at fs_27 and 1.2 V, 165.4 mV at 1.0 V and 11.825 um2. The same copy with the pull-ups widened fourfold gave 202.9 mV, so the fault was not caught. CI does not apply the patch.

## Limits of the method

Every figure comes from the schematic netlist with no layout parasitics. For the chosen sizing the extracted cell gives 266.7 mV at fs_27 and 1.2 V and 142.5 mV at 1.0 V in `signoff run signoff/onarow.toml` (`doc/bitcell.md`), 2.9 mV and 2.7 mV below the study. Of the other candidates only PG and PD at 0.65/0.15 with PU 0.42/0.20 was drawn and extracted, in a copy outside the repository (`doc/design_review.rst`), and the areas with PG wider than PD are estimates. Mismatch is not run, so the margins are those of the nominal cell only. The write margin comes from a ramp of 1 us, which crosses a few millivolts later than the DC trip.
