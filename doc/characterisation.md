# Device characterisation

The bitcell's read stack is two nfet_01v8_lvt in series, and its length sets both the read current of a selected cell and the leak of the 15 unselected cells that share its read bitline. This study sweeps the channel length of nfet_01v8 and nfet_01v8_lvt at W = 0.42 um and 1.2 V at every corner of the specification, extracts the figures of the switch method of Low Voltage SC Circuit Design Using Short-Channel MOSFET Switches (sections 2.0 to 3.2), and chooses the read-stack length from a leakage window adapted from its eq. (3). The sweeps follow the device characterisation of Understanding Transistors: Technology Characterization (Ron from the linear region, Vt against L, automated sweeps).

The chosen read-stack length is 0.15 um, the shortest that the kit models. It keeps the window at every corner by more than three decades and gives the largest read current at the weakest corner, so the bitcell keeps its provisional size.

## Running the study

| Command | What it runs | Time |
|---|---|---|
| `make characterise` | every corner, both devices, L = 0.15, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um, then the tables and pictures of this document | 21 s on 8 cores |
| `python3 -m pytest tests/test_characterise.py` | the short form of CI (tt_27 and ff_125 at 0.15, 0.5 and 1.0 um) with the .op agreement, gmin and second-simulation tests | about 45 s |

`make characterise` runs `python3 -m onarow.characterise --publish doc`, which writes one ngspice deck a run folder under `build/characterise/` (one sweep deck and one read-stack deck per device and corner, 36 runs, one thread each, as many at once as the machine has cores) and copies its two result tables to `doc/characterisation_devices.csv` and `doc/characterisation_stack.csv`. `doc/characterisation_tables.py` then writes `doc/characterisation_tables.md`, the full tables per device and corner, and `doc/plot_characterisation.py` draws the pictures below. The pictures need Matplotlib (`python3 -m pip install ".[doc]"`). You can choose corners, lengths and the number of runs at once with `--corners`, `--lengths` and `--jobs`. The command ends with exit status 1 if a run fails, a table can't be read, or a length disagrees with .op other than the known miss described below.

Every figure and table in this document comes from the run of `make characterise` on 2026-12-25.

## Decks and bias

Each device is drawn with the diffusion of an unshared end contact as Magic extracts it (ad = as = 0.1218 um2, pd = ps = 1.42 um), and the kit's own default of nrd = nrs = 0.14/W, as in the extracted bitcell. The decks load the kit's combined library at the corner's process and temperature, the same models that signoff loads for the benches.

| Sweep | Bias | Used for |
|---|---|---|
| Transfer, saturation | VGS from 0 to 1.2 V in 5 mV steps, VDS = 1.2 V | S, Ioff, I_D0 and the threshold at 1.2 V |
| Transfer, linear | VGS from 0 to 1.2 V in 5 mV steps, VDS = 50 mV | the threshold and DIBL |
| Output | VDS from 0 to 10 mV in 0.5 mV steps, VGS = 1.2 V | Ron |
| .op | VDS = 50 mV, and VDS = 1 mV at VGS = 1.2 V | the model's vth and gds |
| Read stack | RBL and the gates at VDD, RA's gate at VDD (read) or 0 V (leak) | the leakage window, at 1.2 V and 1.0 V |

Every deck sets gmin to 1e-19 and abstol to 1e-20. The least off-current that the study resolves is 0.099 fA (nfet_01v8_lvt at 0.15 um at ss_n40), so gmin at the benches' 1e-15 would add 1.2 fA across the drain junction at 1.2 V, and the default abstol of 1 pA would leave such currents unconverged. At ss_n40, the corner of the least leakage, a tenfold lower gmin leaves every resolved Ioff unchanged, while the benches' gmin of 1e-15 moves every one of them by more than 1% (design review DR6). ngspice resolves a branch current in steps of about 4.3e-19 A here, so a current below 5e-17 A, where one step would be 1% of it, is reported as unresolved, shown as below 5e-05 pA in the tables. This happens for nfet_01v8 at 0.15 and 0.18 um and for nfet_01v8_lvt at 0.18 um, all at ss_n40.

## Extracted figures

| Figure | Method |
|---|---|
| Vt | linear extrapolation of the linear transfer curve at its maximum gm, less VDS/2 |
| DIBL | the VGS shift between the linear and saturation curves at 10 nA per square |
| Vt at 1.2 V | Vt less DIBL |
| S | the least inverse slope of log10(ID) fitted over a sliding 100 mV window of the saturation curve below the threshold at 1.2 V |
| I_D0 | the saturation current at VGS = Vt at 1.2 V, per square |
| Ioff | the drain current at VGS = 0 and VDS = 1.2 V, so it includes the drain junction's leak |
| eq. (10) | I_D0 W/L 10^(-Vt/S), with vS = 0 and the threshold at 1.2 V |
| Ron | the inverse slope of a line through the output curve |
| eq. (1) | 1/(uCox W/L Von) with Von = 1.2 V less Vt, and uCox from the largest linear gm of the 1.0 um device (gm = uCox W/L VDS) |

The table gives the figures at tt_27. `doc/characterisation_tables.md` has every corner.

| Device | L (um) | Vt (mV) | DIBL (mV) | S (mV/dec) | Ioff (pA) | eq. (10) (pA) | Ron (Ohm) | eq. (1) (Ohm) |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 742.0 | 68.0 | 84.3 | 0.01977 | 0.008185 | 4030 | 3529 |
| nfet_01v8 | 0.25 | 639.4 | 39.3 | 89.0 | 0.1641 | 0.07563 | 5225 | 4805 |
| nfet_01v8 | 1.0 | 595.8 | 18.7 | 90.7 | 0.08854 | 0.04555 | 18539 | 17836 |
| nfet_01v8_lvt | 0.15 | 651.4 | 64.2 | 93.2 | 0.5412 | 0.3118 | 3459 | 2803 |
| nfet_01v8_lvt | 0.25 | 568.2 | 35.5 | 81.2 | 0.2612 | 0.1115 | 4720 | 4056 |
| nfet_01v8_lvt | 1.0 | 487.1 | 19.9 | 73.3 | 0.1921 | 0.04947 | 14929 | 14379 |

### Threshold against length

![Threshold against L](characterisation_rolloff.png)

Both devices show a reverse short-channel effect. The threshold rises as L falls, from 487 mV at 1.0 um to 651 mV at 0.15 um for nfet_01v8_lvt at tt_27, and from 596 mV to 742 mV for nfet_01v8, because the halo implants weigh more in a short channel. The roll-off that the paper's section 3.0 describes shows only as the rise of DIBL, from about 20 mV at 1.0 um to 64 to 68 mV at 0.15 um, and as a flattening of the lvt curve at 0.15 um at the hot corners. A shorter read stack is therefore not a lower-threshold one in this kit, and the leak of the shortest stack is larger only because of its DIBL and its swing.

Note that the kit's corner names put the slow nfet in fs, not in sf. The lvt threshold at 0.15 um is 761 mV at fs_27 and 542 mV at sf_27, against 651 mV at tt_27.

### Subthreshold swing

![Swing against L](characterisation_swing.png)

The swing of nfet_01v8_lvt at tt_27 rises from 73.3 mV per decade at 1.0 um to 93.2 mV per decade at 0.15 um. The kit's nfet_01v8 bin at 0.18 um has a negative nfactor (ngspice warns about it), and its swing falls to 57.2 mV per decade at ss_27 and 44.1 mV per decade at ss_n40, below the thermal limits of 59.6 and 46.3 mV per decade. Those two figures describe the model, not a device.

### Off-current and eq. (10)

![Ioff against L](characterisation_ioff.png)

At tt_27, eq. (10) with the least swing gives 0.26 to 0.58 times the simulated off-current of nfet_01v8_lvt and 0.12 to 0.52 times that of nfet_01v8. It is optimistic because the swing worsens between the steepest window and the threshold, so one slope carried from the threshold down to VGS = 0 undershoots. At the cold and slow corners the drain junction leaks more than the channel (0.099 to 0.25 fA at ss_n40), and eq. (10) falls short of the simulated current by up to 3.8 decades there. The window below uses the simulated current, never eq. (10).

### On-resistance and eq. (1)

![Ron against L](characterisation_ron.png)

Eq. (1) with uCox from the long device lies 1.6 to 7.6% below the simulated Ron at 1.0 um. At 0.15 um the simulated Ron is up to 1.40 times eq. (1) (nfet_01v8_lvt at ff_n40). The difference at short L is the kit's series resistance, about 437 Ohm for both contacts at W = 0.42 um, and velocity saturation, neither of which eq. (1) holds. In the paper's Table 1 the shorter switch gained more than its W/L (Ron fell to 55% for 75% of the length), because its threshold rolled off. Here the threshold rises at short L, so Ron of nfet_01v8_lvt at tt_27 falls only 4.3 times from 1.0 um to 0.15 um, for 6.7 times the W/L.

## Agreement with .op

The study's threshold and Ron are held to ngspice's own .op values for the same device at each length.

| Figure | .op value | Tolerance |
|---|---|---|
| Vt | vth at VDS = 50 mV | 75 mV |
| Ron | 1/gds at VDS = 1 mV and VGS = 1.2 V, plus the series resistance that the kit's subcircuit puts outside the BSIM4 instance (nrd + nrs = 0.667 squares of 89.1/W + 443.5 Ohm, 437 Ohm at W = 0.42 um) | 2% |

The maximum-gm line carries mobility degradation and series resistance that BSIM4's vth leaves out, which moved it by up to 67 mV at 125 °C, and the tolerance allows for that. Ron agrees within 0.6 to 1.6% at every length and corner.

125 of the 126 lengths agree. The miss is nfet_01v8_lvt at 0.15 um at ff_125, where the extracted Vt of 550 mV lies 135 mV above the .op vth of 415 mV. The kit's bin for L from 0.15 to 0.18 um has vth0 = -0.26 V, voff = +0.21 V and kt1 = -0.53 V, so the vth that .op reports falls with temperature much faster than the current's own threshold. From ff_27 to ff_125 the .op vth falls by 107 mV and the extracted Vt by 38 mV. The miss stays listed in `signoff/pending` under proof:characterisation_vs_op, and the CI test of that length is marked as an expected failure.

Each kind of figure is also compared at one point with a second simulation or a hand calculation in `tests/test_characterise.py`:

| Figure | Compared with | Run of 2026-12-25 |
|---|---|---|
| Vt | the .op vth at every length of the short form, and a Gaussian gm bump whose tangent is known in closed form | within 75 mV except the known miss |
| S | ln(10) ID/gm from .op at the middle of the steepest window (nfet_01v8_lvt, 0.15 um, tt_27) | 93.23 against 93.22 mV per decade |
| Ioff | the droop of 1 pF discharged by the off device (nfet_01v8_lvt, 0.15 um, ff_125) | 283.7 against 282.7 pA |
| Ron | 1/gds from .op plus the series resistance at every length of the short form | within 2% |

## Leakage window and the read-stack length

Eq. (3) bounds a switch's leak so that the error it causes stays below the resolution. For the read bitline, the summed off-current of the 15 unselected read stacks of a column must stay below one tenth of the read current of the selected one, at every corner. The study's read-stack deck holds RBL at VDD. A read stack conducts with RWL and S at VDD. An unselected stack leaks most when its cell stores 1, because RD is then on and RA alone holds off the full supply, so that is the leak that the window uses.

![Leakage window](characterisation_window.png)

| L (um) | Least ratio at 1.2 V | at | Least read current at 1.2 V (uA) | at | Least ratio at 1.0 V |
|---|---|---|---|---|---|
| 0.15 | 1.25e4 | ff_125 | 27.2 | ss_125 | 7538 |
| 0.18 | 1.601e4 | ff_125 | 22.0 | ss_125 | 1.049e4 |
| 0.25 | 2.044e4 | ff_125 | 19.8 | ss_125 | 1.286e4 |
| 0.35 | 1.789e4 | ff_125 | 16.0 | ss_125 | 1.115e4 |
| 0.5 | 1.554e4 | ff_125 | 12.4 | ss_125 | 9670 |
| 0.75 | 1.387e4 | ff_125 | 9.25 | ss_125 | 8639 |
| 1.0 | 1.31e4 | ff_125 | 7.37 | ss_125 | 8128 |

Every length keeps the window by more than three decades at both supplies, and the worst corner of the ratio is always ff_125. The study therefore takes the length of the largest read current at the weakest corner, because the read current alone sets the bitline swing of the rbl_swing row. That is 0.15 um, with 27.2 uA at ss_125 against 22.0 uA at 0.18 um. Its least ratio is 1.25e4 at ff_125 at 1.2 V and 7538 at 1.0 V. nfet_01v8 of the same length would leak less (least ratio 6.0e4) but read only 17.9 uA at fs_27, so the lvt device stays.

Because no legal length fails the window, the fault "read stack shortened until the leak ratio fails" can't be planted by length. `doc/design_review.rst` records the three attempts (DR7), and the row stays in `signoff/pending` as out of reach.

## Limits of the study

- The read-stack deck is two devices with ideal sources, not the extracted bitcell. The leak bench of the array will measure the ratio on the extracted column.
- The study uses the kit's corner models, not Monte Carlo mismatch.
- The threshold by maximum gm is a property of the method, and at 0.15 um it does not track the model's vth at ff_125 (see above).
