Design review of the plan, second round: the cases that held
=============================================================

The second review read the plan and the specification without simulating.
Each case below held for the plan as written. For each: what it says, the
shortest simulation that shows it on the circuit as built, what was done, and
the row that keeps it. Figures are from ``signoff run
signoff/beiholdstage.toml`` on commit 4383216 in CI's clean clone
(schematic), here "the run".

Case 1: the output pair's load drop and a 2 Vbe level shift do not fit
-----------------------------------------------------------------------

At gain 2.2 the output pair's load needs about 0.83 V of drop at 1.5 mA, and
a diode or Vbe multiplier in series takes another Vbe, which leaves the pair
saturated; a plain resistor works at typ but no longer tracks Vbe, and the
pair's Vcb falls past -0.1 V at the hot corners.

Done: the load is split. An rppd from vcc carries most of the DC current, an
sg13_lv pmos trims the rest, a resistor from a node one diode below vcc closes
the gain, and a small common-mode loop holds the collectors 45 mV below that
node, so their level follows one Vbe and not the rppd sheet, the tail current
or the pmos threshold (tha_outbuf; Design failures, F4 and F5).

Shown by: the vce bench's ``ob_vcb_min_v``, the project's row ``ob_vcb_min``
(at least -0.1 V, every corner). The run: -0.094 V at typ, -0.063 to -0.096 V
at fast_cold, fast_hot and slow_hot, and -0.120 V at slow_cold, where the
clocked ADC load's kick adds to the signal swing and the cold Vbe leaves no
room between the Vcb floor and the 1.5 V Vce rule. Met at typ and three other
corners; slow_cold stays open, on the pending list for the corner issue.

Case 2: a series rppd cannot keep the output followers' sinks in the lv window
------------------------------------------------------------------------------

The output level spans about 1.5 V over the corners, wider than the 1.2 V
window of an sg13_lv drain; a resistor only shifts it.

Done: the sinks i_ofp and i_ofn are an lv mirror under an lv cascode whose
gate sits on a ground-referenced line (vcnl in tha_bias), as the case
suggested.

Shown by: the vce bench's ``lv_vds_max_v`` and ``lv_vds_min_v``, the project's
rows ``lv_vds_max`` and ``lv_vds_min`` (every corner). With the cascode's gate
on a fixed line the cascode reached 1.69 V at fast_hot (sign-off run of
c76076a), so one cascode did not close it either. The gate now sits on vcno,
0.84 of VCC - 2 Vbe from two diodes and a divider, so the sink's drain follows
the output (Design failures, F12 and F14). The run: lv_vds_max 1.12 V at typ
and at most 1.45 V at any corner; the output sinks' own devices stay between
0.40 and 1.22 V at typ, fast_hot and slow_cold (signoff sim vce on 844883e).
Fixed. (The lv floor still misses at slow_cold, 0.288 V, on a switch tail
sink: another window, on the pending list.)

Case 3: a model with a cubic fitted at full scale mispredicts SFDR at other amplitudes
--------------------------------------------------------------------------------------

The input buffer keeps part of its cubic term to cancel the higher orders at
0.8 Vppd, so its third harmonic goes roughly as c A^2 (1 - A^2); a cubic
fitted at full scale sees almost none of it and misses the total at 0.4 Vppd
by 6 dB or more.

The core bench already shows the shape: tha_core alone in track gives
-84.0 dBc at 0.8 Vppd and -82.0 dBc at 0.4 Vppd at typ (the run), so the
buffer's distortion does not fall with amplitude as a cubic would; the
static sweep of design/inbuf_perturbation.py gives -93 dBc at full scale and
-83 dBc at half scale at the chosen comp current.

Not built yet: the model is the third issue's. Its rule stands in its pending
entry: a fifth-order term or an alpha3 table against amplitude, fitted from
block runs at several amplitudes, and a project row comparing model and
transistors at 0.4 Vppd as well as at full scale.
