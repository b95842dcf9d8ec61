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

The right cs column stops over the guard, because below it the column would need a cs track over the tail's vbn gates. The sae column runs on the centre line. The couplings into the read bitlines are summed below from the extraction of `signoff extract signoff/column.toml colperiph`, for the previous drawing and this one:

| Net | Previous drawing, into rbl / rblb (fF) | This drawing, into rbl / rblb (fF) |
|---|---|---|
| sae | 0.572 / 0.196 | 0.090 / 0.108 |
| cs | 0.326 / 0.436 | 0.301 / 0.302 |
| pre_n | 0.337 / 0.165 | 0.337 / 0.165 |
| vbn | 0.006 / 0.012 | 0.003 / 0.009 |
| outn / outp | 0.898 / 0.870 | 0.893 / 0.865 |
| xn / xp | 0.679 / 0.635 | 0.661 / 0.617 |
| vss | 0.692 / 0.442 | 1.261 / 1.016 |

The outn and xn figures are into rbl and the outp and xp figures into rblb, because each of these nets couples mainly into the bitline on its own side. The new tracks and the second cs column add load, so sae now carries 6.2 fF of wiring against 5.9 fF, and cs 4.6 fF against 3.8 fF.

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
| DRC, KLayout deck and Magic full rules | 0 errors | `signoff run signoff/column.toml --only drc,lvs,pex` |
| LVS, netgen | 43 devices and 13 ports match (tail and switch fingers merged, 2 dummies dropped) | same run |
| colperiph.area_um2 | 221.63 | same run |
| colperiph.wiring_fF | 60.05 (sae 6.2, outn 6.1, outp 5.9, xn 3.9, xp 3.6, cs 4.6, vbn 2.0) | same run; each net's capacitors summed from build/extracted/colperiph.spice |
| planted fault tests/faults/tail_source_open.patch | caught by LVS | `signoff run signoff/column.toml --only faults` |

## Schematic against extraction

These runs are of the drawing with the 8.0/0.15 tail and the 5.0/0.15 switch, at tt, nominal (no mismatch), with the macro configuration and the extracted column unless marked schematic. The schematic runs add `--schematic`.

| Figure | Schematic | Extracted | Command |
|---|---|---|---|
| column.split_mv | 447.9 | 459.2 | `signoff sim signoff/sram.toml column --corner tt --samples 0` |
| column.t_clk_en_ns | 0.2200 | 0.2200 | same |
| column.t_clk_sae_ns | 0.754 | 0.837 | same |
| column.read_errors | 0 | 0 | same |
| column.sae_fall_margin_ns | 1.537 | not measured | same |
| offset.vos_mv | 0.10 | 0.17 | `signoff sim signoff/sram.toml offset --corner tt --samples 0` |
| offset.vbn_step_mv | 11.8 | 13.4 | same |

The extracted column figures are the deck's own prints in run.log. Its post-processing (tools/column.py) stops on the extracted netlist, because the run saves the latch node as v(xcolumn.xol_qr) and the script reads v(xcolumn.xol.qr), so bl_split, sae_fall_margin and the other rows of that post are not measured there. Clock to sae is 82 ps later on the extraction, from the 5.9 fF of wiring on sae in each column.

At the 1.2 V corners the nominal offset moves by about +2 to +4 mV on the extraction, close to the resolution of the bench's search. The previous drawing's 40-sample means moved the same way. These runs were made before the input tracks were shielded, when the sae bus ran beside the inp track and coupled 0.57 fF into rbl against 0.20 fF into rblb. The drawing now couples sae 0.090 fF into rbl and 0.108 fF into rblb, and cs 0.301 and 0.302 fF. The offset has not been simulated on it yet.

| Corner | vos_mv, schematic | vos_mv, extracted | vbn_step_mv, schematic | vbn_step_mv, extracted |
|---|---|---|---|---|
| tt | 0.10 | 0.17 | 11.8 | 13.4 |
| ss_cold | -1.02 | 2.74 | 6.6 | 7.4 |
| fs_hot | 0.27 | 2.42 | 6.8 | 8.1 |

The ss_cold and fs_hot rows come from `signoff sim signoff/sram.toml offset --corner ss_cold,fs_hot --samples 0 -j 2`, with `--schematic` for the schematic columns.

The amplifier's operating point can be read only on the schematic, because the extracted devices are renumbered and the sa_op bench probes xtail and xin_p1 by name (`signoff sim signoff/sram.toml sa_op --corner tt,ss_cold,fs_hot --samples 0 -j 2` stops at those probes). With `--schematic` added:

| Figure | tt | ss_cold | fs_hot |
|---|---|---|---|
| sa_op.i_tail_ua | 58.59 | 27.02 | 37.05 |
| sa_op.if_pair | 19.63 | 10.96 | 10.61 |
| sa_op.vs_margin_mv | 246.9 | 51.0 | 57.0 |
| sa_op.vd_margin_mv | 75.6 | 23.8 | 20.7 |

These depend on the bias in cells/sa_bias.sp. The drain margin misses its 50 mV row at ss_cold and fs_hot, as it did with the schematic's earlier junctions (23.7 and 20.5 mV). The smaller cs junction of the two-finger switch lowered the source margin at ss_cold from 61.0 to 51.0 mV, against a row of at least 50 mV.

## Offset row on the extracted column

On the drawing before the input tracks were shielded, with the string bias,
the CI run of `signoff run -j 8 signoff/column.toml` on a clean clone
(2026-12-26, commit 1d868f5) passed every check: DRC, LVS, extraction, the
planted fault and the sa_offset row, with 40 samples at each corner on the
extracted netlist:

| Corner | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|
| tt | -13.21 | 10.61 |
| ss_cold | -10.75 | 12.35 |
| ff_hot | -15.45 | 10.57 |
| sf_cold | -11.31 | 13.09 |
| fs_hot | -10.72 | 13.30 |

Every corner also meets the 20 mV stretch row. The schematic of the same
circuit gives a wider spread (`signoff sim signoff/sram.toml offset
--schematic --samples 40`, 2026-12-26, with the offset reads bounded to
50 ps):

| Corner | sigma, extracted (mV) | sigma, schematic (mV) | schematic mean - 3 sigma (mV) | schematic mean + 3 sigma (mV) |
|---|---|---|---|---|
| tt | 3.97 | 6.00 | -18.9 | 17.1 |
| ss_cold | 3.85 | 5.38 | -16.9 | 15.4 |
| ff_hot | 4.34 | 6.65 | -21.3 | 18.6 |
| sf_cold | 4.07 | 5.30 | -16.6 | 15.2 |
| fs_hot | 4.00 | 5.84 | -18.3 | 16.8 |

The schematic meets the 30 mV row everywhere and misses the 20 mV stretch
row at ff_hot. The devices and their sizes are the same in both netlists,
so the difference lies in the wiring. The extraction loads outp and outn,
and capacitance there delays the latch's onset (doc/design-notes.md, on the
drain margin), which gives the pair more gain ahead of the latch nfets'
mismatch. We have not separated that from other causes with a run.

The same run's offset bench
gave the first read 5 ns and the second 8 ns of sae; with 3 and 5 ns, slow
mismatch samples at the 1.2 V corners had not finished deciding, and 17 of
200 runs gave no value.

On the previous drawing (tail and switch both 4.0/0.15, with the first cut's
bias), `signoff run signoff/column.toml -j 2` gave:

| Corner | mean - 3 sigma (mV) | mean + 3 sigma (mV) | Schematic, mean - 3 sigma (mV) |
|---|---|---|---|
| tt | -26.48 | 21.39 | -25.05 |
| ss_cold | -17.75 | 20.09 | -22.46 |
| ff_hot | -28.73 | 23.85 | -25.57 |
| sf_cold | -16.42 | 18.88 | -21.76 |
| fs_hot | -20.64 | 23.17 | -23.45 |

The schematic column there is the 40-sample run in doc/sense_amp.md, made before the junctions followed the drawing. That row held, but ff_hot was only 1.27 mV inside it. Against the schematic, the mean moved by -1.9 mV at tt and -2.4 mV at ff_hot, and by +1.8 to +2.2 mV at the 1.2 V corners. The standard error of the difference between two 40-sample means is about 1.8 mV here, so these shifts are not clearly systematic. The largest remaining imbalance is xn's 0.46 fF to vss (the dummies face xn's end diffusions) against xp's 0.25 fF.
