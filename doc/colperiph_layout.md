# Column periphery layout

The column periphery (colperiph) is drawn by `layout/colperiph.py`, a gdstk script that places every device by hand and joins them with straight wires. `make layout` writes `build/layout/colperiph.gds`, and `make layout-plot` draws `doc/colperiph_layout.png` from it. The cell is 7.1 um wide and 31.29 um tall. Its width is the column pitch, so the 10T bitcell must be drawn 7.1 um wide to abut it.

![colperiph layout](colperiph_layout.png)

## Floorplan

The blocks are stacked from the bottom edge to the top edge, where the array's bitlines arrive:

- the write driver (data inverter and two NAND2s), between the bottom vss rail and a vdd rail;
- the output latch, its pfets sharing that vdd rail and well, its nfets under a second vss rail;
- the sense amplifier's tail and sae switch, with the vbn bus, a vss shield track, the sae bus and a vss guard track above them;
- the inp and inn tracks, then the input pair between its two dummies, with a vss track along the pair's lower edge;
- the lvt latch nfets, then the latch pfets and the reset pfets under the amplifier's vdd rail;
- the precharge and equalizer in a well of their own, one well spacing above the amplifier's, tied to the vdd_precharge rail at the top edge.

Gates point into the gap between each nfet row and pfet row, where three met1 tracks carry the gate nets. Drains and sources are joined by met1 tracks over the diffusions and by met2 columns. The pre_n, sae, vbn and wr_q buses and the rails run the full width, so neighbouring columns join them by abutment. The bitlines run on met2 columns to the top edge. vdd reaches the amplifier's rail on met3 along the centre line. Wells are tied inside the cell, and vss is the only substrate tap.

Every device keeps its schematic W and L, and the sizes are named constants at the top of the script. Series devices share an uncontacted 0.34 um diffusion, the NAND pull-ups share their output diffusion, and the two precharge pfets share their source. The schematic's ad, as, pd and ps were then set to the extracted values, so the schematic and the extraction differ only by wiring.

## Tail and switch

The tail (xtail, 8.0/0.15 um) and the sae switch (xsw, 5.0/0.15 um) are each drawn as two equal fingers, 4.0 and 2.5 um wide, in strips of their own. The tail's fingers share their vss source and the switch's fingers share cs, so both ntail ends of each strip meet on one met1 track. The schematic keeps one instance of each, because the sa_op bench and tools/acm.py read xtail and xsw by name, and LVS merges the parallel fingers. Its ad, as, pd and ps are the sums over the fingers, with the shared diffusion counted once:

| Device | Drawn | ad / as (um2) | pd / ps (um) |
|---|---|---|---|
| xtail | 2 x 4.0/0.15, ntail outside, vss shared | 2.32 / 1.36 | 17.16 / 8.68 |
| xsw | 2 x 2.5/0.15, ntail outside, cs shared | 0.85 / 1.45 | 5.68 / 11.16 |

In one finger each, the tail would have made the cell 4 um taller. The two strips sit either side of the centre line.

A vss track runs the full width between the vbn and sae buses. Without it the two buses ran side by side at minimum spacing and coupled 0.85 fF a column, and the sae edge of all 16 columns stepped vbn by 24.2 mV at tt on the extraction, against 11.8 mV on the schematic. With the track the coupling is 0.04 fF and the step is 13.4 mV. The track is tied to vss through the dummies' li and costs 0.4 um of height.

## Input pair

The four 2/0.5 um fingers are placed in ABBA order in two mirrored strips, (xn A cs B xp) and (xp B cs A xn), with a shorted vss dummy of the same size at each end. LVS drops the dummies. A single shared ABBA strip would have given xp one shared diffusion against xn's two end diffusions. xn and xp run on equal met1 tracks over the whole pair, between two cs tracks, and their met2 columns are mirror images about the centre line. In the gap above the latch nfets the sae track runs between the outn and outp tracks. The first cut had a shared strip, one-sided routing and a vdd column beside xp, and it read a mean offset near -20 mV at tt on the extraction. Over five samples at tt it gave -29.3 to -9.5 mV, 3 sigma about the mean -46.9 mV, which missed the row. Its xn had 0.5 fF more coupling than xp and twice xp's drain junction.

The input tracks lie between two vss tracks, so that sae and cs reach rbl and rblb equally:

- a full-width guard track separates the sae bus from the inp track, at the cost of 0.4 um of height;
- a vss track along the pair's lower edge separates the lower cs track from the inn track, and the cs, xn and xp tracks above it keep their order;
- the inn track is the mirror image of the inp track about the centre line, and cs reaches the pair on two mirrored met2 columns at 0.6 um either side of it.

The right cs column stops over the guard, because below it the column would need a cs track over the tail's vbn gates. The sae column runs on the centre line. The couplings into the read bitlines, summed from the extraction of `signoff extract signoff/column.toml colperiph`, are:

| Net | Into rbl (fF) | Into rblb (fF) |
|---|---|---|
| sae | 0.090 | 0.108 |
| cs | 0.301 | 0.302 |
| pre_n | 0.337 | 0.165 |
| vbn | 0.003 | 0.009 |
| outn, outp | 0.893 (outn) | 0.865 (outp) |
| xn, xp | 0.661 (xn) | 0.617 (xp) |
| vss | 1.261 | 1.016 |

pre_n's uneven coupling moves the bitlines while the precharge turns off, before the differential is read, so it does not reach the offset. The outn, xn and sae differences together would lift rblb against rbl by about 3 mV during a decision, which is close to the extracted offset's mean of about +4 mV (below); we have not confirmed that with a run. sae carries 6.2 fF of wiring and cs 4.6 fF.

## Ports

| Port | Layer | Where |
|---|---|---|
| rbl, rblb | met2 | columns at x = 1.35 and 5.75 um, to the top edge |
| wbl, wblb | met2 | columns at x = 0.25 and 6.85 um, to the top edge |
| pre_n | met1 | full-width bus, y = 28.81 um |
| sae, vbn | met1 | full-width buses, y = 18.30 and 17.50 um |
| wr_q | met1 | full-width bus, y = 3.23 um |
| d | met1 | track at y = 3.63 um |
| q | met2 | column at x = 5.05 um |
| vdd_precharge | met1 | rail at the top, y = 30.69 um |
| vdd | met1 | rails at y = 5.86 and 27.24 um |
| vss | met1 | rails at y = 0.41 and 12.62 um, shield and guard tracks at y = 17.90 and 18.70 um |

## Checks

| Figure | Value | Command |
|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors | CI run of commit d03604b, `signoff run -j 3 signoff/column.toml` |
| LVS, netgen | 43 devices and 13 ports match (tail and switch fingers merged, 2 dummies dropped) | same run |
| colperiph.area_um2 | 221.63 | same run |
| colperiph.wiring_fF | 60.05 (sae 6.2, outn 6.1, outp 5.9, xn 3.9, xp 3.6, cs 4.6, vbn 2.0) | same run; each net's capacitors summed from build/extracted/colperiph.spice |
| planted fault tests/faults/tail_source_open.patch | caught by LVS | same run |

## Schematic against extraction

These runs are nominal (no mismatch), with the macro configuration on commit
d03604b (2026-12-27), on the extracted column unless marked schematic. The
schematic runs add `--schematic`.

| Figure | Schematic, tt | Extracted, tt | Command |
|---|---|---|---|
| column.split_mv | 348.6 | 353.8 | `signoff sim signoff/sram.toml column --corner tt --samples 0` |
| column.t_clk_en_ns | 0.2249 | 0.2249 | same |
| column.t_clk_sae_ns | 0.707 | 0.765 | same |
| column.sae_fall_margin_ns | 1.698 | 1.284 | same |
| column.bl_decision_mv | 354.5 | 361.2 | same |
| column.read_errors | 0 | 0 | same |

Clock to sae is 58 ps later on the extraction, from the 6.2 fF of wiring on
sae in each column, and the later sae leaves 0.41 ns less between the
output latch's capture and sae's fall. On the extraction the column bench
gives a split at sae of 353.8, 325.7, 369.5, 479.1 and 162.96 mV at tt,
ss_cold, ff_hot, sf_cold and fs_hot (`signoff sim signoff/sram.toml column
--samples 0`, the five corners).

The nominal offset depends on the decision left by the previous read
(doc/sense_amp.md). With the 16 columns of the offset bench's nominal run
(`signoff sim signoff/sram.toml offset --samples 0`, the five corners, and
the same with `--schematic`):

| Corner | after a 0, schematic (mV) | after a 1, schematic (mV) | after a 0, extracted (mV) | after a 1, extracted (mV) | vbn_step_mv, schematic | vbn_step_mv, extracted |
|---|---|---|---|---|---|---|
| tt | 3.89 | -3.66 | 9.23 | -0.33 | 12.1 | 13.4 |
| ss_cold | 0.25 | -0.28 | 3.37 | 2.52 | 6.6 | 7.4 |
| ff_hot | 2.14 | -1.58 | 4.10 | 4.17 | 15.5 | 17.0 |
| sf_cold | 0.31 | -0.28 | 2.71 | 2.71 | 7.9 | 8.8 |
| fs_hot | 0.51 | 0.51 | 4.00 | 4.00 | 6.9 | 8.1 |

The amplifier's operating point can be read only on the schematic, because the extracted devices are renumbered and the sa_op bench probes xtail and xin_p1 by name (`signoff sim signoff/sram.toml sa_op --corner tt,ss_cold,fs_hot --samples 0 -j 2` stops at those probes). With `--schematic` added:

| Figure | tt | ss_cold | fs_hot |
|---|---|---|---|
| sa_op.i_tail_ua | 58.59 | 27.02 | 37.05 |
| sa_op.if_pair | 19.63 | 10.96 | 10.61 |
| sa_op.vs_margin_mv | 246.9 | 51.0 | 57.0 |
| sa_op.vd_margin_mv | 75.6 | 23.8 | 20.7 |

These depend on the bias in cells/sa_bias.sp. The drain margin misses its 50 mV row at ss_cold and fs_hot, as it did with the schematic's earlier junctions (23.7 and 20.5 mV). The smaller cs junction of the two-finger switch lowered the source margin at ss_cold from 61.0 to 51.0 mV, against a row of at least 50 mV.

## Offset row on the extracted column

The CI run of `.ci/run` on a clean clone of commit d03604b (2026-12-27)
ended `signoff run -j 3 signoff/column.toml` with SIGNOFF PASS: DRC, LVS,
extraction, the planted fault and the sa_offset row, with 40 samples at each
corner on the extracted netlist and the bitlines floating as in a read
(doc/sense_amp.md):

| Corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|
| tt | 4.61 | 5.94 | -13.23 | 22.44 |
| ss_cold | 3.40 | 5.26 | -12.38 | 19.19 |
| ff_hot | 5.50 | 6.19 | -13.07 | 24.06 |
| sf_cold | 3.29 | 5.26 | -12.50 | 19.07 |
| fs_hot | 4.22 | 5.55 | -12.45 | 20.88 |

The 20 mV stretch row is met at ss_cold and sf_cold and missed at tt,
ff_hot and fs_hot. 

The schematic of the same circuit, with the same bench (`signoff sim -j 5
signoff/sram.toml offset --schematic --samples 40`, commit d03604b,
2026-12-27), gives:

| Corner | mean, extracted (mV) | mean, schematic (mV) | sigma, extracted (mV) | sigma, schematic (mV) | schematic mean - 3 sigma (mV) | schematic mean + 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 4.61 | -0.64 | 5.94 | 5.12 | -15.98 | 14.71 |
| ss_cold | 3.40 | -0.49 | 5.26 | 4.64 | -14.41 | 13.42 |
| ff_hot | 5.50 | -1.05 | 6.19 | 5.61 | -17.89 | 15.79 |
| sf_cold | 3.29 | -0.44 | 5.26 | 4.57 | -14.15 | 13.27 |
| fs_hot | 4.22 | -0.47 | 5.55 | 4.93 | -15.25 | 14.31 |

The schematic meets the 20 mV stretch row at every corner. The devices and
their sizes are the same in both netlists, so the differences lie in the
wiring. The extraction's mean sits 3.7 to 6.6 mV higher, about what the
remaining uneven couplings of xn, outn and sae into the bitlines would give
(Input pair, above), and its sigma is 0.6 to 0.8 mV larger. We have not
separated the causes with a run.
