# Real-number model

`model/nakvel_sram.sv` is a SystemVerilog model of the whole macro with the
pins of the transistor netlist. It instantiates the sequencer's own RTL, so
the latches, the reset synchronizer and the qualifiers are the real logic,
and it models control_driver's `hold`, the array and the 16 columns with
real numbers. Icarus runs it, with the kit's functional cell models for the
sequencer's cells.

## Equations

A read latched at the rising edge puts the selected word on the 16 columns.
Each column decides on its own margin:

    split    = I_read t_window / C_bl
    margin   = split - vos   for a stored 1,   split + vos   for a stored 0
    t_access = t_clk_en + t_wl + t_window + tau ln(vdd / margin) + t_q

A bit whose margin is not positive reads X, at the time the decision would
have been made with no sense term. A write stores the latched word when the
write wordline rises, t_clk_en + t_wl after the edge. q keeps its value
through writes and idle cycles and is X from power-up until the first read.
An unknown qualifier spoils the access that it might have made, and an
unknown write qualifier spoils the whole array.

## Parameters

The model reads its parameters from the file given by `+params=FILE`, one
`name = value` a line. It stops with `$fatal` on a missing, unknown or
unreadable parameter. Optional lines `column_vos_mv_J` add an offset to
column J.

| parameter | meaning | measured by the model bench on |
|---|---|---|
| vdd | supply (V) | the corner |
| t_clk_en_ns | clk to rd_en at the far NAND3 | the column read |
| t_wl_ns | rd_en to the read stack carrying half its peak current | the column read |
| t_window_ns | from there to sae | the column read |
| i_read_ua | read stack current at sae | the column read, through a 0 V source in series with the selected cell |
| c_bl_ff | read bitline with its 16 cells, wire and the pair's gates | a known charge (10 uA for 0.5 ns) drawn from each read bitline with the wordlines low |
| tau_ns | sae to the decision over ln(vdd / split) | the column read |
| vos_mv | amplifier offset, positive against a 1 | tools/offset.py's bisection on one nominal column |
| t_q_ns | outputs vdd/2 apart to q | the column read |
| t_hold_ns | clk fall to hold fall | the column read |

tau is an effective constant. The amplifier's outputs first swing the wrong
way and then slew on the tail current, so an exponential fitted to their
growth (printed as tau_growth_ns, 0.08 to 0.23 ns) leaves most of the time
from sae to the decision outside the sum (doc/design-notes.md). Every other
term is measured on its own, so the model's split is a prediction and not
the column's split restated. The column read is the circuit of
benches/column.sp with a third read, and every term comes from the slowest
read that follows another read, so that the terms add up as that read did.

`model/typical.params` holds the parameters of a run at tt for the logic
bench (doc/sequencer.md).

## Model bench

`tools/model.py` is the command bench `model`. At the corner that signoff
gives it, it runs the column read, the capacitance deck and the nominal
offset through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes
`model.params`, and runs the model in Icarus with benches/model_tb.sv. The
testbench writes four words and reads them back, each read the complement of
the one before and the second after an idle cycle, and takes the worst time
from the clock edge to the last bit of q. The bench then makes a short
transistor read of the whole macro: the march's preset, three idle cycles, a
priming read, a timed read, an idle cycle and two more timed reads. Its
stimulus carries a step guard, breakpoints every 0.1 ns through each timed
read window, and it is timed as the march times its reads. The read after the
idle cycle is the one whose read qualifier rises from the latched read
rather than staying high. The clock
starts high, so that the operating point holds the bias on, as in the column
bench. The macro's wake-up is the first_read bench's.

| figure | meaning |
|---|---|
| t_access_ns | the model's access time |
| t_access_transistor_ns | the whole macro's, in the same bench |
| t_access_idle_transistor_ns | the whole macro's read after the idle cycle alone |
| access_err_pct | their difference over the transistors' figure, unsigned (row model_access, at most 10 %) |
| access_model_less_transistor_pct | the same, signed |
| split_mv | the model's split (row model_split, at least 90 mV) |

The bench also prints each parameter, the capacitance of both read bitlines,
the column's own split, sense time and access time, and tau_growth_ns. It
exits non-zero when a simulation fails, a figure cannot be measured, the
whole macro reads a wrong bit or the model's testbench fails.

## Results

The bench runs its simulations one at a time, so that it never holds more
than one whole-macro run (about 4.1 GB). Run side by side with them, the
macro read was killed for want of memory when sign-off ran five model
benches beside a leakage run. The run below is `signoff sim -j 2
signoff/sram.toml model` of 2026-12-26, made before that change. tt was run
again with the simulations one at a time (3.5 minutes) and gave the same
figures.

| corner | t_clk_en | t_wl | t_window | I_read (uA) | C_bl (fF) | tau | vos (mV) | t_q | model split (mV) | model t_access | transistor t_access | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.224 | 0.302 | 0.236 | 39.6 | 25.7 | 0.558 | 0.60 | 0.285 | 362.5 | 1.841 | 1.906 | -3.4 % |
| ss_cold | 0.798 | 0.964 | 0.619 | 15.2 | 27.4 | 1.337 | 1.35 | 0.891 | 344.4 | 4.947 | 5.004 | -1.1 % |
| ff_hot | 0.159 | 0.212 | 0.180 | 48.7 | 24.0 | 0.403 | -1.66 | 0.169 | 365.3 | 1.317 | 1.342 | -1.8 % |
| sf_cold | 0.706 | 0.910 | 0.586 | 21.8 | 25.9 | 1.945 | 1.83 | 0.977 | 492.9 | 4.917 | 5.173 | -5.0 % |
| fs_hot | 0.410 | 0.561 | 0.351 | 13.9 | 28.0 | 0.748 | 1.61 | 0.462 | 174.6 | 3.232 | 3.221 | +0.4 % |

These rows were made on the column drawn before its input tracks were
shielded, with the offset bench then holding the bitlines through 5 kOhm.
On the shielded drawing, with floating bitlines (`signoff sim
signoff/sram.toml model --corner C`, commit d03604b, 2026-12-27), vos is
9.10 mV at tt and 2.70 mV at sf_cold. logic's typical parameters
(model/typical.params) come from that run at tt.

With a read after an idle cycle in both the testbench and the macro read,
and the sequencer's kit cells extracted, the CI runs of commits 33b4b8e
(2026-12-27) and c442df3 (2026-12-28) gave these access times:

| corner | model t_access | transistor t_access | error |
|---|---|---|---|
| tt | 1.888 | 1.925 | -1.9 % |
| ss_cold | 5.008 | 5.133 | -2.4 % |
| ff_hot | 1.346 | 1.356 | -0.8 % |
| sf_cold | 5.035 | 5.345 | -5.8 % |
| fs_hot | 3.260 | 3.255 | +0.1 % |

The read after the idle cycle was the slowest of the macro's three at
every corner but tt, where another read was 2 ps slower.

Times are in ns. The model lies within about 2.5 % of the column read that
it was built from. The rest of the error is the column bench itself, which
is 1.3 to 3 % faster than the whole macro, because the macro's sae comes 15
to 67 ps later and its decision is slower. The model's split is -9 %
(fs_hot) to +6 % of the column's on the same read, because it leaves out
the coupling of the wordline and sae onto the bitlines.

## Planted fault

tests/faults/read_stack_half_width.patch draws the bitcell's read stack at
half width. CI aims it at bl_split, the column bench's split, which needs
no whole-macro run: on a patched copy the split fell to 77.8 mV at fs_hot
(`signoff sim signoff/sram.toml column --corner fs_hot`, 2026-12-28). The
model follows it. In the CI run of 33b4b8e, where the fault ran the
model's block runs at every corner, the model's split fell to 85.7 mV at
fs_hot, below the model_split row; that run is not repeated.
