# Crossings of supply and temperature

The five locked corners put the slow processes at 1.2 V and the fast one at
1.6 V. The specification's ranges also allow the crossings below, and we ran
each block's shortest bench once at each of them, outside CI, on
2026-12-26. Every run simulates the drawn column's extraction, except
sa_op's own column, which is built from the schematic parts it probes.

| crossing | process | vdd (V) | temp (C) | wire loads |
|---|---|---|---|---|
| slow and cold at high supply | ss | 1.6 | 0 | ss_cold's |
| fast and hot at low supply | ff | 1.2 | 70 | ff_hot's |
| fs at low supply and cold | fs | 1.2 | 0 | fs_hot's |
| ss at low supply and hot | ss | 1.2 | 70 | ss_cold's |
| slow devices, light wires | ss | 1.2 | 0 | cwire = 0.85 |
| fast devices, heavy wires | ff | 1.6 | 70 | cwire = 1.15 |

`make crossings` runs them all. Each crossing is two commands, the nominal
benches and a 10-sample offset run, for example at the first crossing

    signoff sim -j 4 signoff/sram.toml snm column sa_op input_timing first_read --corner ss_cold --at vdd=1.6 --samples 0
    signoff sim -j 4 signoff/sram.toml offset --corner ss_cold --at vdd=1.6 --samples 10

The runs below were made by those commands with `-j 2` and without
first_read, because the sign-off run had the machine's memory at the time.
first_read ran later at every crossing, alone (`signoff sim
signoff/sram.toml first_read --corner C --at ... --samples 0`, 2026-12-26),
and so did sa_op again after tools/acm.py came to fit each device at its own
bias, which changed only the two ACM rows. The offset and vbn-step rows are
from the offset runs alone, repeated with `-j 1` on the shielded column
and the floating-bitline bench (commit d03604b, 2026-12-27); the other rows
were not rerun on that drawing. The input_timing and first_read rows below
are those of an earlier sequencer, simulated on the kit's plain cell
netlists with inputs valid 7.5 ns ahead of the edge. The sequencer has
changed since (doc/sequencer.md), every bench now simulates its kit cells
extracted, the pins' setup is 10.5 ns, and first_read reads back every row;
these two benches have not been rerun at the crossings.

## Results

| figure (row) | limit | ss 1.6 V 0 C | ff 1.2 V 70 C | fs 1.2 V 0 C | ss 1.2 V 70 C |
|---|---|---|---|---|---|
| hold SNM, mV (hold_snm) | at least 200 | 680.7 | 487.3 | 532.4 | 532.7 |
| write margin, mV (write_margin) | at least 120 | 626.8 | 436.5 | 284.5 | 364.6 |
| split at sae, mV (bl_split) | at least 90 | 385.5 | 232.2 | 200.3 | 214.7 |
| clock to read enable, ns (clock_to_enable) | at most 0.9 | 0.24 | 0.33 | 0.47 | 0.56 |
| rd_en and sae rises a cycle | exactly 1 | 1 | 1 | 1 | 1 |
| sae fall margin, ns (sae_fall_margin) | at least 0.2 | 1.28 | 2.41 | 3.61 | 3.67 |
| tail headroom, mV (sa_source_margin) | at least 50 | 229.4 | 93.1 | 85.9 | 80.9 |
| pair saturation margin, mV (sa_drain_margin) | at least 50 | 79.8 | 51.5 | **29.7** | **18.0** |
| pair inversion level (sa_inversion) | 6 to 25 | **25.16** | 10.1 | 12.3 | 9.8 |
| ACM source margin less sa_op's, mV | -20 to 20 | 16.2 | 0.9 | 0.5 | -1.2 |
| ACM drain margin less sa_op's, mV | -20 to 20 | -6.6 | -4.4 | -5.5 | -3.4 |
| input hold margin, ns (input_hold) | at least 0.3 | 0.68 | 0.90 | 1.25 | 1.75 |
| qualifier lead, ns (qualifier_settle) | at least 0.3 | 7.60 | 6.55 | 5.36 | 4.21 |
| launch failures (launch_failures) | 0 | 0 | 0 | 0 | 0 |
| offset, mean - 3 sigma and mean + 3 sigma of 10 samples, mV | 30 | -6.8, 22.4 | -7.2, 21.9 | -8.3, 20.5 | -8.4, 22.0 |
| step on vbn, mV (bias_step) | at most 20 | 12.5 | 11.0 | 7.3 | 8.2 |
| first reads, bit errors (first_read_errors) | 0 | 0 | 0 | 0 | 0 |
| vbn at those reads against settled, mV (first_read_bias) | within 10 | 2.5 | -1.3 | 0.5 | 1.0 |
| access time of those reads, ns | | 1.94 | 2.73 | 3.79 | 4.15 |

With the wire loads at the opposite extreme (column, sa_op, input_timing,
first_read and offset; snm has no wire load):

| figure (row) | limit | ss, cwire 0.85 | ff, cwire 1.15 |
|---|---|---|---|
| split at sae, mV (bl_split) | at least 90 | 329.9 | 337.3 |
| clock to read enable, ns (clock_to_enable) | at most 0.9 | 0.78 | 0.16 |
| rd_en and sae rises a cycle | exactly 1 | 1 | 1 |
| sae fall margin, ns (sae_fall_margin) | at least 0.2 | 5.62 | 0.98 |
| tail headroom, mV (sa_source_margin) | at least 50 | 58.6 | 284.9 |
| pair saturation margin, mV (sa_drain_margin) | at least 50 | **39.1** | 101.6 |
| pair inversion level (sa_inversion) | 6 to 25 | 11.3 | 24.3 |
| ACM source margin less sa_op's, mV | -20 to 20 | 5.9 | 0.6 |
| ACM drain margin less sa_op's, mV | -20 to 20 | -6.4 | -2.5 |
| input hold margin, ns (input_hold) | at least 0.3 | 2.92 | 0.39 |
| qualifier lead, ns (qualifier_settle) | at least 0.3 | 1.71 | 8.41 |
| launch failures (launch_failures) | 0 | 0 | 0 |
| offset, mean - 3 sigma and mean + 3 sigma of 10 samples, mV | 30 | -7.9, 20.2 | -8.3, 25.2 |
| step on vbn, mV (bias_step) | at most 20 | 7.4 | 17.0 |
| first reads, bit errors (first_read_errors) | 0 | 0 | 0 |
| vbn at those reads against settled, mV (first_read_bias) | within 10 | -3.5 | 3.5 |
| access time of those reads, ns | | 5.14 | 1.40 |

Four figures miss their rows, shown in bold:

- The pair's saturation margin misses at fs 1.2 V 0 C, at ss 1.2 V 70 C
  and at ss with light wires, as it does at the three 1.2 V locked
  corners. It is on the pending
  list with the locked corners' figures, and these two cases are named
  there.
- The pair's inversion level reaches 25.16 at ss 1.6 V 0 C, just past the
  row's 25. The string bias's current follows vdd, and at 1.6 V the slow
  cold nfets sit highest in inversion. It is on the pending list.

No block stopped working at any crossing: every read and every input check
passed.
