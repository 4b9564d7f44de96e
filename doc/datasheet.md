# alolin datasheet

alolin is a 2.4 GHz low-noise amplifier IP for SKY130 (sky130_fd_pr), made for the
receiver of a wearable medical patch. It amplifies the antenna signal from a 50 ohm
source into the 150 fF input of a mixer, and it is built to stay linear when a nearby
phone transmits. An inductively degenerated cascode sets the gain, the noise figure and
the input match. A wide auxiliary nfet_01v8 in weak inversion sits beside the main
device (derivative superposition), and its positive third-order transconductance
cancels the main device's negative one. You set the auxiliary's bias with a 4-bit code
on the pins b3..b0, once per process corner, and a source follower drives the mixer.

## Block diagram

```
 vdd --+-----------------+----------------+-------------------------+
       |                 |                |                         |
    Ld 3 nH         Rsh 680 ohm        Ct 22 um                Msf follower 1.7 mA
       |                 |                |                    gate |
       +-----------------+----------------+-- d --------------------+  source -- rfout -- 150 fF
                                          |                            Msk sink (gate vbn)
                                 M2 cascode, 60 x 2.5 um, gate vcas (Ccas 3.6 pF to vss)
                                          |
       +--------------------------------- x -----------------+
       |                                                     |
    M1 main, 70 x 1 um, 2.0 mA (gate g, source s)   M3 auxiliary, 6 units of 11 x 4.55 um at L 0.18
                                                    (gate ga, source sa, Raux 2.5 ohm from sa to s)

 rfin -- Lg 7.25 nH -- Cdc 3.6 pF -- g       g -- Cc 4.6 pF -- ga          s -- Ls 0.8 nH -- vss
 vbm -- Rb 22 kohm -- g                      vba -- Rba 43 kohm -- ga

 alolin_rfcore (drawn): M1, M2, M3a..M3f, Raux, M3r (replica diode, 2 fingers, vrep),
                        Mb1 (M1's bias diode, 8 fingers, vbm_o), dummy fingers
 alolin_network: Cdc, Ct, Rsh, Rb, Cc, Rba, Ccas        coils Lg, Ls, Ld: alolin_wiring
 iref 10 uA -> alolin_bias: Mref, PMOS mirrors into vbm_o, vrep, vbn, the ladder current (ilad)
               and the cascode stack (Mc2 over Rc, vcas), Mbn
 b3..b0 ----> alolin_ladder: each bit restored by an inverter pair; R0 and binary segments below
              vrep, shorted by the code bits (higher code, more M3 current); code 0 pulls vba to vss
```

Every bias is derived from the reference current on iref, so there is no self-biased
block and no start-up circuit. M1 is biased by the diode Mb1, eight of M1's own 1 um
fingers, and M2's gate is held at vcas, a threshold above the drop of Rc, so that x
sits near 0.46 V whatever the supply. The auxiliary M3 is biased from its replica M3r
through a res_high_po ladder.
The coils Lg, Ls and Ld are lumped models with a Q of 8 at 2.44 GHz, placed outside the
drawn core. The resistors and capacitors are the PDK's own (res_high_po,
res_generic_po for Raux, cap_mim_m3_1).

The core alolin_rfcore is drawn in Magic with the PDK's device generators. Every RF
finger is short and contacted at both ends, so the drawn gate resistance is 1.57 ohm
at g, 2.38 ohm at ga and 2.32 ohm at vcas. The six M3 units are placed about the
replica M3r, and M3r and Mb1 sit between two dummy fingers at each end, so that they
see the diffusion context of the fingers they mirror.

![Layout of alolin_rfcore](alolin_rfcore.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | DC-blocked inside by Cdc | RF input, driven from a 50 ohm source |
| rfout | output | follower output, about one gate-source voltage below vdd | RF output into the 150 fF mixer input; AC-couple the mixer or bias its input to this level |
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | ground | 0 V | ground and substrate |
| iref | input | one diode voltage of Mref above vss; open while en is low | reference current, 10 uA flowing into the pin from a current source tied to vdd |
| en | input | CMOS at full levels, vss or vdd | enable, high for on; low powers the LNA down (see Power-down) |
| b3, b2, b1, b0 | input | static CMOS, low at most 0.1 vdd, high at least 0.9 vdd | auxiliary bias code, b3 the most significant bit; code 0 turns the auxiliary off |

Each code pin drives a pair of minimum-size inverters inside alolin_ladder, so the
ladder switches and the code-0 detector always see full rails. A pin held anywhere
from vss to 0.1 vdd reads as 0 and from 0.9 vdd to vdd as 1, with no measurable shift
of the auxiliary's bias (the row `code_levels`, at every corner). The pins draw only
the inverters' leakage. Levels between those bands are not specified, and a pin left
there draws crossbar current in its first inverter.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Band | 2.40 to 2.48 GHz |
| Source | 50 ohm |
| Load at rfout | 150 fF (mixer input) |
| Reference current | 10 uA into iref |
| Code b3..b0 | the process's code from the trim table, held over supply and temperature |

The sign-off corners are listed below. `ff_rchigh_cold` and `ff_rchigh_hot` are not
among the specification's corners. They are the worst crossings for IIP3 that were
found outside the sign-off, where fast transistors meet high resistors and capacitors.
The ladder drop follows the resistors, so the fast code leaves M3 short of its optimum
there.

| Corner | Transistors | Resistors and capacitors | vdd | Temperature | Code |
|---|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C | tt |
| ss_cold | ss | high | 1.62 V | -20 C | ss |
| ss_hot | ss | high | 1.62 V | 85 C | ss |
| ff_cold | ff | low | 1.98 V | -20 C | ff |
| ff_hot | ff | low | 1.98 V | 85 C | ff |
| ff_rchigh_cold | ff | high | 1.98 V | -20 C | ff |
| ff_rchigh_hot | ff | high | 1.62 V | 85 C | ff |

## Results

Every transistor row is simulated with alolin_rfcore and alolin_buffer from their
extracted layouts (capacitance only) and with the other cells from their schematics,
which carry estimated wire loads. signoff's own table labels these rows schematic,
although the netlist of every run holds both extractions. Rows marked model come from
the Verilog-A model. The table is generated by `doc/results_table.py` from the
sign-off run that it names.

<!-- datasheet results: generated by doc/results_table.py, do not edit -->
Made by `signoff run signoff/alolin.toml` (signoff 1.6c, report of 2026-12-21). A sampled row shows its worst sample or its statistic, and bold marks a miss.

| Row | Netlist | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_rchigh_cold | ff_rchigh_hot | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain | extracted layout | >= 11 | dB | 15.15 | 16.98 | 16.18 | 14.28 | 13.52 | 17.98 | 16.92 | met |
| nf | extracted layout | <= 5 | dB | 3.672 | 3.196 | 4.471 | 3.012 | 4.262 | 2.757 | 3.97 | met |
| s11 | extracted layout | <= -7 | dB | -11.23 | -11.67 | -11.25 | -11.09 | -11.16 | -12.05 | -12.08 | met |
| iip3 | extracted layout | >= -8 | dBm | 5.931 | 3.614 | 4.78 | 3.224 | 4.17 | 2.383 | 2.008 | met |
| k | extracted layout | >= 1 |  | 39.63 | 42.98 | 46.05 | 37.68 | 37.93 | 37.41 | 37.31 | met |
| delta | extracted layout | <= 1 |  | 0.4101 | 0.4187 | 0.44 | 0.3847 | 0.405 | 0.3867 | 0.416 | met |
| iip3_over_code0 | extracted layout | >= 5 | dB | 9.834 |  |  |  |  |  |  | met |
| power | extracted layout | <= 10 | mW | 7.25 |  |  |  |  |  |  | met |
| yield | model | >= 0.95 |  |  | 1 | 1 |  |  |  |  | met |
| model_iip3 | model | <= 1.5 | dB | 0.7428 | 0.6688 | 0.6381 | 0.9693 | 0.3656 | 0.313 | 0.469 | met |
| iip3_stretch | extracted layout | >= -3 | dBm | 5.931 |  |  |  |  |  |  | met (stretch) |
| nf_stretch | extracted layout | <= 3.5 | dB | **3.672** |  |  |  |  |  |  | missed (stretch) |
| aux_degeneration | extracted layout | <= 0.05 |  | 0.006633 | 0.004916 | 0.006935 | 0.007513 | 0.008606 | 0.007694 | 0.008809 | met |
| trim_deficit | extracted layout | <= 0.2 | dB | 0 | 0 |  | 0 |  |  |  | met |
| iip3_mismatch | extracted layout | >= -8 | dBm |  | 2.777 | 3.925 |  |  |  |  | met |
| iip3_mismatch_3sigma | extracted layout | >= -8 | dBm |  | 1.91 | 2.621 |  |  |  |  | met |
| power_corners | extracted layout | <= 10 | mW | 7.25 | 6.23 | 6.661 | 7.727 | 8.267 | 8.084 | 6.696 | met |
| bias_spread | extracted layout | <= 0.08 |  | 0.06979 |  |  |  |  |  |  | met |
| code_levels | extracted layout | <= 1 | mV | 0 | 0.0004 | 0 | 0 | 0 | 0 | 0 | met |
| power_down | extracted layout | <= 1 | uA | 0.003045 | 0.0002668 | 0.008218 | 0.002793 | 0.4431 | 0.002793 | 0.224 | met |
| wake_up | extracted layout | <= 2 | us | 0.6674 | 1.168 | 0.8684 | 0.8491 | 0.8177 | 0.5843 | 0.7258 | met |
| p1db | extracted layout | <= 1 | dB |  | 0.1126 | 0.2525 |  |  | -0.02063 | 0.3603 | met |
| desense | extracted layout | <= 1 | dB |  |  | 0.1025 |  |  |  | 0.1747 | met |
<!-- end of datasheet results -->

Each row is defined below. Every row is taken after trim, at the corner's code, with
the 50 ohm source and the 150 fF load. The rows `iip3_stretch` and `nf_stretch` are
stretch rows, which are printed and gate nothing.

<!-- datasheet rows: generated by doc/results_table.py, do not edit -->
| Row | Netlist | Corners | Definition |
|---|---|---|---|
| gain | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Voltage gain at 2.44 GHz, from half the source EMF to the 150 fF mixer load |
| nf | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Noise figure from .noise, worst over 2.40 to 2.48 GHz, source at 290 K |
| s11 | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Input reflection S11 in 50 ohm, worst over 2.40 to 2.48 GHz |
| iip3 | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Two-tone IIP3 after trim, -30 dBm tones at 2.43 and 2.45 GHz, worse IM3 side |
| k | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Rollett K with 50 ohm ports, least from 10 MHz to 10 GHz (above 1) |
| delta | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | \|Delta\| with 50 ohm ports, greatest from 10 MHz to 10 GHz (below 1) |
| iip3_over_code0 | extracted layout | tt | Two-tone IIP3 at the corner's code less IIP3 at code 0 (auxiliary off) |
| power | extracted layout | tt | Supply power at 1.8 V and 27 C, from a transient after power-up, reference current included |
| yield | model | ss_cold, ss_hot, 100 samples | Share of 100 fixed-seed mismatch samples whose model IIP3, from that sample's transistor g1, g2 and g3 at the slow code, is above -10 dBm |
| model_iip3 | model | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Model IIP3 against the transistors' two-tone IIP3, magnitude of the difference |
| iip3_stretch | extracted layout | tt | Two-tone IIP3 at typical (stretch) |
| nf_stretch | extracted layout | tt | Noise figure at typical (stretch) |
| aux_degeneration | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | gm*Raux of the auxiliary at the corner's code, so that its degenerated third-order term keeps at least 0.7 of its undegenerated value |
| trim_deficit | extracted layout | tt, ss_cold, ff_cold | Two-tone IIP3 of the best code within four of the trim table's code less that of the table's code, both at 27 C and 1.8 V with the process's models |
| iip3_mismatch | extracted layout | ss_cold, ss_hot, 20 samples | Two-tone IIP3 at the slow code over 20 fixed-seed mismatch samples, every sample above the limit |
| iip3_mismatch_3sigma | extracted layout | ss_cold, ss_hot, 20 samples | Mean less three standard deviations of two-tone IIP3 over the same 20 mismatch samples |
| power_corners | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Supply power at each corner's supply and temperature, from a transient after power-up, reference current included |
| bias_spread | extracted layout | tt, 20 samples | Standard deviation over mean of M1's current, read at the source coil with code 0 so that M3 is off, over 20 fixed-seed mismatch samples |
| code_levels | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Shift of the auxiliary gate bias vba at the corner's code when the code pins are driven at 0.9 vdd and 0.1 vdd instead of full levels, from a transient after power-up |
| power_down | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | Supply current with en low and the reference source off, from the operating point at the corner's supply and temperature |
| wake_up | extracted layout | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_rchigh_cold, ff_rchigh_hot | From the settled state with en low: time from the start of the 100 ns edges of en and the reference until vba and ga stay within 2 mV of their settled values; the figure is given only if a -40 dBm tone at 2.44 GHz at rfout is within 0.5 dB of its settled amplitude in the last 10 ns before 2 us |
| p1db | extracted layout | ss_cold, ss_hot, ff_rchigh_cold, ff_rchigh_hot | Gain compression at 2.44 GHz with one -10 dBm tone, against the small-signal gain, so that P1dB is at least -10 dBm |
| desense | extracted layout | ss_hot, ff_rchigh_hot | Fall of a -60 dBm tone's gain at 2.44 GHz under two -20 dBm blockers at 2.35 and 2.55 GHz, against the small-signal gain |
<!-- end of datasheet rows -->

## Trim

The auxiliary's gate bias is the voltage of the replica M3r less the drop of the ladder
below it. The ladder carries a mirror of the reference current through a fixed resistor
R0 and four binary res_high_po segments. The step is R1 (2 um wide, 4.25 um long), and
the segments of b1, b2 and b3 are sized for two, four and eight steps. A high bit shorts
its segment, so the drop is R0 plus (15 - code) steps, and every code step raises M3's
current. Code 15 leaves R0 alone and gives M3 the most
current. Code 0 pulls the auxiliary's gate to vss and turns the auxiliary off.

The code is chosen once for each process at 27 C and 1.8 V, as the code of the highest
two-tone IIP3, and is then held over supply and temperature. You must not change it
with temperature, because the ladder's drop is nearly constant in volts, which lets M3's
current rise with temperature so that its third-order term keeps pace with M1's. To use
alolin, tie b3..b0 to the code of the die's process from the table below (from fuses or
a static register, for example). The codes are kept in `spice/trim.spice`. The `trim`
bench of the sign-off runs the codes within four of the table's at 27 C and 1.8 V with
each process's models and confirms that the table's code lies within 0.2 dB of the best
of them; `make review-trim` sweeps every code.

<!-- datasheet trim: generated by doc/results_table.py, do not edit -->
| Process | Code | b3 b2 b1 b0 | Trim run | IIP3 at the code | Best code swept | Deficit |
|---|---|---|---|---|---|---|
| tt | 11 | 1 0 1 1 | tt models, 27 C, 1.8 V | +5.93 dBm | 11 | 0.00 dB |
| ss | 11 | 1 0 1 1 | ss_cold models, 27 C, 1.8 V | +5.88 dBm | 11 | 0.00 dB |
| ff | 12 | 1 1 0 0 | ff_cold models, 27 C, 1.8 V | +4.81 dBm | 12 | 0.00 dB |
<!-- end of datasheet trim -->

The IIP3 against code is plotted under Curves. A search of the code at start-up, which
would find the code on the die itself, is not part of this release.

## Power-down

While en is high, alolin runs as described above. When you pull en low, alolin_bias
stops drawing from iref and turns every mirror off, the biases of M1, M2, the replica
and the follower's sink are pulled to vss, and alolin_ladder pulls the auxiliary's gate
to vss. No node is left floating, and the supply draws at most 0.44 uA (at ff_hot)
with the reference off. rfout then rests about a threshold below vdd, because the
follower's gate stays at vdd through Ld and its sink is off. While en is low, iref is
open and draws nothing, so a reference left on rises to its own compliance. The
wake-up below was simulated with the reference switched on together with en. The code
pins may stay at their code.

| Corner | Supply current with en low (uA) | rfout at rest (V) | Wake-up (us) |
|---|---|---|---|
| tt | 0.0030 | 1.50 | 0.67 |
| ss_cold | 0.0003 | 1.21 | 1.17 |
| ss_hot | 0.0082 | 1.38 | 0.87 |
| ff_cold | 0.0028 | 1.64 | 0.85 |
| ff_hot | 0.44 | 1.78 | 0.82 |
| ff_rchigh_cold | 0.0028 | 1.64 | 0.58 |
| ff_rchigh_hot | 0.22 | 1.44 | 0.73 |

The wake-up time is simulated from the settled state with en low. It runs from the
start of en's and the reference's rise (100 ns edges together) until the auxiliary's
bias vba and gate ga stay within 2 mV of their settled values. A -40 dBm tone at
2.44 GHz, switched on for the last 70 ns before 2 us, is then within 0.02 dB of its
settled amplitude at rfout at every corner. Allow 2 us after en rises before you rely
on the LNA's linearity, provided that en has been low with vdd up for long enough to
charge the wake window's timer (Rd and Cd, below); the slowest corner (ss_cold) wakes
in 1.17 us, and four mismatch samples there in 1.01 to 1.27 us. When en is tied to vdd
through a fast supply ramp, or raised soon after vdd comes up, the window is short or
missing, and at ss_cold ga takes longer than 2 us after en rises to settle. The nets
settle in the order below, each within 2 mV of its settled value, timed from the start
of the edges.

| Net | tt (us) | ss_cold, the slowest corner (us) |
|---|---|---|
| iref (the reference) | 0.10 | 0.31 |
| vbm (M1's bias) | 0.46 | 0.49 |
| g (M1's gate) | 0.50 | 0.66 |
| vrep (the replica) | 0.48 | 0.69 |
| vba (the auxiliary's bias) | 0.65 | 0.97 |
| ga (M3's gate) | 0.67 | 1.17 |
| vcas (the cascode's gate) | 1.95 | 4.6 mV low at 2 us |

For about 1 us after en rises, switches inside alolin_network short the bias resistors
Rb and Rba, so that M1's and M3's gates follow their bias feeds while Cc charges. Rd
and Cd in alolin_ladder time this window, and Cd charges only while en is low with vdd
up. A late vcas shifts neither the gain nor the tone's amplitude measurably.

With en low the input is no longer matched. The table gives S11 at tt with en low.

| Frequency (GHz) | 2.40 | 2.42 | 2.44 | 2.46 | 2.48 |
|---|---|---|---|---|---|
| S11 with en low (dB) | -2.40 | -2.51 | -2.63 | -2.75 | -2.87 |

## Gain flatness

The drain tank peaks above the band, at 2.68 to 2.80 GHz over the corners, and is
loaded lightly, so the gain at 2.44 GHz is set by detuning and rises with frequency
across the band at every corner. The table gives the gain from EMF/2 to rfout at 2.44
GHz, its least and greatest value from 2.40 to 2.48 GHz and their difference (the
flatness), from the `ac` bench (10 MHz steps, `flatness_db`) with alolin_rfcore and
alolin_buffer extracted (capacitance only) at the trim table's code.

| Corner | Gain at 2.44 GHz (dB) | Least in band (dB) | Greatest in band (dB) | Flatness (dB) | Tank peak (GHz) |
|---|---|---|---|---|---|
| tt | 15.15 | 14.53 | 15.77 | 1.23 | 2.80 |
| ss_cold | 16.98 | 16.27 | 17.68 | 1.41 | 2.68 |
| ss_hot | 16.18 | 15.45 | 16.90 | 1.45 | 2.68 |
| ff_cold | 14.28 | 13.76 | 14.79 | 1.02 | 2.80 |
| ff_hot | 13.52 | 13.00 | 14.03 | 1.03 | 2.80 |
| ff_rchigh_cold | 17.98 | 17.30 | 18.65 | 1.35 | 2.69 |
| ff_rchigh_hot | 16.92 | 16.24 | 17.60 | 1.36 | 2.68 |

A tank centred on the band and loaded for less gain held the flatness to at most 0.9 dB
and the gain within 15.9 to 18.0 dB at every corner, but it raised the noise figure at
ss_hot past 5 dB with the core's resistance extracted, so it is not used (design
notes). If your mixer needs a flat band, equalise after it.

## Large signal

The large-signal figures below are taken with the 50 ohm source and the 150 fF load.
Each input level is the available power of one tone at the source. Compression is the
small-signal gain less the gain of one tone at 2.44 GHz (`benches/p1db.sp`), and
desensitisation is the fall in gain of a -60 dBm tone at 2.44 GHz when two blockers at
2.35 and 2.55 GHz are added (`benches/desense.sp`). P1dB is at least -10 dBm wherever
the compression at -10 dBm is under 1 dB. The rows `p1db` and `desense` hold both at
the corners where they bind (see Results); the table gives every corner, from
`signoff sim` of the sign-off configuration with alolin_rfcore and alolin_buffer
extracted.

| Corner | Gain (dB) | Compression at -10 dBm (dB) | Second harmonic at -10 dBm (dBc) | Desensitisation, two -20 dBm blockers (dB) |
|---|---|---|---|---|
| tt | 15.15 | -0.14 | -19.8 | -0.01 |
| ss_cold | 16.98 | 0.11 | -18.2 | 0.10 |
| ss_hot | 16.18 | 0.25 | -19.3 | 0.10 |
| ff_cold | 14.28 | -0.24 | -18.2 | -0.06 |
| ff_hot | 13.52 | 0.17 | -19.2 | 0.10 |
| ff_rchigh_cold | 17.98 | -0.02 | -23.3 | 0.05 |
| ff_rchigh_hot | 16.92 | 0.36 | -21.5 | 0.17 |

The follower's sink is driven from the tank through a lagging RC, so it pulls the load
down hardest while rfout falls, and the tank sits above the band, which holds the gain
at the high-gain corners under 18 dB. A negative compression is a slight expansion.
For blockers of -15 dBm and more, you need the low-gain mode of a later release.

At tt and ss_hot the large-signal record (`review/large.md`, made by `make
review-large` on the transistors) gives P1dB, IIP3 against level and desensitisation by
stronger blockers. The fifth revision's figures are given beside it.

| Figure | tt | ss_hot | Fifth revision, tt and ss_hot |
|---|---|---|---|
| P1dB (dBm) | -5.4 | -7.6 | -9.3, -11.9 |
| IIP3 at -30, -20 and -14 dBm per tone (dBm) | 5.93, 7.56, 8.65 | 4.78, 6.13, 1.19 | 1.92, 1.93, -3.32 and -1.32, -3.60, -5.18 |
| Desensitisation by two blockers of -15 and -10 dBm each (dB) | 0.17, 2.44 | 0.82, 3.82 | 1.69, 4.69 and 2.24, 6.41 |

Above -20 dBm per tone the IM3 product no longer rises at 3 dB/dB (1.4 to 5.4 dB/dB
between -17 and -14 dBm), so an IIP3 taken at a high level is not a reliable guide.
At -40 dBm the tt product lies under the fit's floor, so that point is a lower bound.
With -10 dBm blockers the fit's floor is only 18 dB under the weak tone, so figures at
that level can read about 0.5 dB high.

## Layout

Two of the five cells are drawn, each by its own Magic Tcl script, and signed off
alone (zero DRC errors and an LVS match) before every row takes their extraction.

| Cell | Size | Transistor devices in the extraction | Script |
|---|---|---|---|
| alolin_rfcore | 106 x 23 um | 216 | `layout/alolin_rfcore.tcl` |
| alolin_buffer | 39.2 x 17.9 um (719 um2 as signoff measures it) | 49 | `layout/alolin_buffer.tcl` |

alolin_bias, alolin_ladder and alolin_network are not drawn in this release, and
alolin_ip is not assembled, so the IP has no area figure yet.

![alolin_buffer layout](alolin_buffer.png)

## Open items and misses

Each row that is missed and each item that is not yet built is listed below with its
best figure and its reason. Items named target are the design's own aims, tighter than
the specification's limits. The list is generated from the sign-off run and from the
project's list of open items (`signoff/pending`).

<!-- datasheet misses: generated by doc/results_table.py, do not edit -->
| Item | Netlist | Figure | Reason |
|---|---|---|---|
| nf_stretch (stretch row) | extracted layout | 3.672 dB at tt (<= 3.5) | M1's current and the input network are set for the noise figure at ss_hot with the core's resistance extracted, and more current at tt would cost IIP3 (design notes). |
| target_gate_resistance | | | the drawn gate resistance meets its budget (M1 1.57, M2 2.32, M3 2.38 ohm from the layout script), but on Magic's resistance extraction, which the plan names as the judge, M3 reads 6.70 ohm at ga against 3 ohm (M1 1.98 against 2, M2 4.36 against 5); Magic places each gate at one point of its finger, which reads a finger fed from both ends about three times its distributed value, and three redraws (contact cuts, strap widths, 2.275 um fingers) left ga above 6 ohm (design notes) |
| target_nf_rc | | | NF at ss_hot with the core's resistance extracted is 4.97 dB (4.12 dB at tt; make review-rc, sixth revision, the buffer's extraction capacitance only), under the 5 dB review bar but above the plan's 4.8 dB design target; M1 at 2.0 mA and Lg at 7.25 nH took it down from 5.31 dB, and most of the rest sits in the extraction's device terminals; the repaired follower and the wake switches added 0.03 dB (design notes) |
| target_current_budget | | | M1 runs at 2.0 mA against the specification's guide of about 1.6 mA in the core, the follower at 1.44 to 1.57 mA against 1 mA in the buffer, and bias and auxiliary at about 0.56 mA (the bias about 0.43 mA, of which Mb1 takes 0.3 mA and the sink's diode 80 uA, the auxiliary 0.13 mA) against 0.2 mA, because the noise figure with the core's resistance extracted needs M1's transconductance and the follower's current sets its swing into the load; power is 7.25 mW at tt and 8.27 mW at most (limit 10 mW) |
| target_m3_current | | | M3 carries 176 uA at the fast code 12 at 27 C and 1.8 V, above the plan's 0.15 mA (127 uA at tt, 104 uA at ss); the fast process's code is what cancels its larger M1 third-order term, and a wider M3 that would supply it at less current was tried at 400 um and put NF at ss_hot at 6.0 dB (design notes) |
| target_trim_slope | | | four codes below the best code IIP3 falls by 5.11 dB at tt, 5.44 dB at ss and 3.62 dB at ff, and three codes above by 3.52 dB at tt and 4.17 dB at ss, but at ff, whose best code is 12, two codes above fall by only 0.80 dB and code 15 was not run (trim bench, sixth revision); the plan asks for 2 dB four codes either side |
| target_drawn_cells | | | alolin_bias, alolin_ladder and alolin_network are simulated from their schematics with estimated wire loads; their layouts, alolin_ip and the whole-IP LVS are the plan's phase 7; alolin_buffer is drawn; each cell's budget of extracted devices is in the README, and the power-down and the wake window put the bias and the ladder over theirs |
| target_tank_centred | | | the drain tank peaks at 2.68 to 2.80 GHz, above the band, so the gain at 2.44 GHz (13.5 to 18.0 dB) follows the MIM corner and tilts by up to 1.45 dB across the band, where the plan asks for a centred tank near 16 to 17 dB at every corner; three centred tanks were run, and the one loaded to 17 dB read NF 5.33 dB at ss_hot with the core's resistance extracted (design notes) |
| target_model_follower | | | the model's follower is a memoryless law fitted from DC sweeps, while the drawn buffer's sink is driven through a lagging RC, so the model reads the gain 0.9 to 1.2 dB high and the IM3 phase about 10 degrees off at every corner; model_iip3 holds (0.31 to 0.97 dB), but the model's large-signal curves do not follow the repaired follower |
| target_ci_budget | | | the drawn buffer's 49 one-finger devices and its lagged sink make every transient of the LNA and the yield's follower deck slower (two-tone 171 s against 104 s a run, yield sample 29 s against 15 s, follower deck 10.2 s against 0.9 s, on 6 cores in the CI run of 91891aa), so the last clean CI took 46.8 minutes on 6 cores (33.9 times the reference of 83 s, target 20) and on 2 cores was stopped unfinished at the 120-minute limit with 323 of the sign-off's 354 runs done (README); the cut, fewer follower and sink fingers and a shorter follower deck, waits for the next phase |
| target_buffer_lod | | | the buffer's diode Mbn is drawn as the middle finger between two dummies at each end (SA = SB = 1.87 um) while the sink's fingers see 0.29 to 15.3 um to their diffusion edge; the sign-off passes no SA or SB and no recorded run with drawn SA and SB was made for the buffer, so the stress shift of the 20:1 sink ratio is not shown (design notes) |
<!-- end of datasheet misses -->

## Behavioural model

`model/alolin_lna.va` is a Verilog-A model of the whole amplifier for system simulation,
compiled by `make model` with OpenVAF into `build/model/alolin_lna.osdi` (load it in
ngspice with `pre_osdi`). It has the ports rfin, rfout and gnd, and it works in
small-signal voltages about the bias point, so rfout rests at 0 V and you add the
follower's bias level yourself if you need it. It holds:

- the input network: Lg with its loss, Cdc, the gate bias resistor, the Cc coupling
  and the auxiliary's bias resistor, and Ls with its loss,
- M1's and M3's drain currents as cubics of their own gate-source voltages, with
  drain terms, nonlinear gate charges and the drain's transcapacitance, both returning
  through Ls so that the second-order products fed back through Ls reach IM3,
- the cascode M2 and the follower as cubic laws of their gate and source voltages, each
  with its node capacitance, and the tank as Ld with its loss, Rsh and the node
  capacitance,
- the follower's extra third-order current and charge that a two-tone run of the buffer
  alone shows at 2.44 GHz beyond its DC law.

Every parameter comes from a block simulation of the transistor netlist at one corner
and code, made by `meas/model.py`, and each parameter carries a comment in the
Verilog-A file that names its block run. The model bench writes one parameter file per
corner, a `.model alolin alolin_lna` card, and `make` collects them from the sign-off
run into `build/model/alolin_lna_CORNER.spice` (for example
`build/model/alolin_lna_tt.spice`); `make model-params` makes them without a sign-off
run. The Verilog-A defaults are the tt set, written into the file by
`model/defaults.py` (`make model-defaults`), so the model loaded without a card is the
typical amplifier. To simulate a corner, include its card and instantiate the model
under the name alolin. The deck `model/alolin_lna_tt.sp` is the plain ngspice example:

    .control
    pre_osdi build/model/alolin_lna.osdi
    .endc
    .include build/model/alolin_lna_tt.spice
    nlna rfin rfout 0 alolin

It runs the sign-off's two-tone test into the 150 fF load, and `make model-check`
compares its gain and IIP3 with the model bench's own tt figures (0.1 dB allowed). The model holds up to the swing it was
fitted over: its cubics are fitted over the gate swing of two -30 dBm tones, so
results far above that input level (past about -20 dBm per tone) are extrapolations.
The row `model_iip3` in the results table gives its agreement with the transistors at
every corner.

## Estimates

The following parts of the results are estimates rather than simulations of the drawn
circuit:

- The coils are lumped models (an inductance in series with the resistance that gives a
  Q of 8 at 2.44 GHz). Your own coils, their Q and their coupling to the core will move
  the gain, the match and the noise figure.
- The extraction of alolin_rfcore holds capacitance only, so the resistance of its
  wiring and gates is not in the rows. With the core extracted with resistance and
  alolin_buffer with capacitance only (`make review-rc`) NF at ss_hot reads 4.97 dB
  against 4.47 dB (4.12 against 3.67 dB at tt), and the gain at tt 14.54 dB against
  15.15 dB; the gain at ss_hot with resistance extracted is not recorded. The other
  cells are simulated from their schematics with fixed capacitors standing in for
  their wiring.
- The kit's MOS models see no diffusion context in the rows. With every finger's drawn
  SA and SB (`make review-lod`), the M1-to-Mb1 ratio moves by +3.8% and the
  auxiliary-to-replica ratio by +1.0%.
- The supply power includes the 10 uA reference, which the bench supplies from an ideal
  current source.
- The mismatch rows run 20 fixed-seed samples on the transistors. The three-sigma row
  extrapolates the tail from those samples.
- Rows and curves marked model come from the Verilog-A model, whose parameters are
  taken from block simulations of the transistors at the same corner.

## Curves

The curves are drawn by `doc/curves.py` from the raw files of the sign-off run, except
the large-signal plot, which the large-signal record draws. Each plot names its run and its netlist in a line
below it. The band from 2.40 to 2.48 GHz is shaded.

The voltage gain is taken from half the source EMF to rfout with only the 150 fF load,
as in the gain row. It is computed from the two-port S-parameters of the sp bench with
port 2 left open.

![Voltage gain against frequency](alolin_gain.png)

![S11 against frequency](alolin_s11.png)

The noise figure is simulated over the band only.

![Noise figure against frequency](alolin_nf.png)

The IIP3 against code is shown for each process at 27 C and 1.8 V, with the transistors
from the trim bench (codes 6 to 14; a square marks the trim table's code).

![IIP3 against code](alolin_iip3_code.png)

IIP3 and gain compression against the input level come from the transistors, in the
large-signal record (`make review-large`) at tt and ss_hot.

![IIP3 and compression against input level](alolin_large.png)

The model's records (`make records`: IIP3 against temperature and output tones
against input power) were not rerun for this release, because the model's follower
does not yet follow the repaired one (see Open items), so their plots are left out.

## S-parameter files

One Touchstone file is written for each corner, in `build/s2p/alolin_CORNER.s2p` (for
example `build/s2p/alolin_tt.s2p`). Each holds the two-port S-parameters in 50 ohm
from 10 MHz to 10 GHz on the frequency grid of the sp bench, with the band from 2.40 to
2.48 GHz in 5 MHz steps that include both edges, as real and imaginary parts. Port 1 is rfin. Port 2 is rfout through the bench's 100 nF DC block, with the
150 fF mixer load left in place, so the load is part of the two-port. The comment lines
at the top of each file name the corner, the run and the netlist.

## Making the datasheet

You regenerate the tables, the curves and the .s2p files after a sign-off run with:

    make datasheet

The tables of this datasheet and of the README are written by `doc/results_table.py`
from `build/signoff/alolin/spec/values.csv`. The curves and the .s2p files are written
by `doc/curves.py`, which reads the model's records from `build/records/`. If those
records have not been made, `make datasheet CURVES_OPTIONS=--no-records` draws the
transistor curves alone and leaves out the temperature and input-power plots. A missing
raw file, record or column stops either script with an error.
