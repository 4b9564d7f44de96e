# alolin_rfcore layout

The drawn core is one Magic Tcl script, `alolin_rfcore.tcl`, that places the kit's
device generators and joins them with straight metal. Every size sits in a variable at
the top of the script and must match the schematic of alolin_rfcore; LVS compares the
two, so a size changed in one place only fails the `lvs` check.

![alolin_rfcore](../doc/alolin_rfcore.png)

## Floorplan

The auxiliary row runs along the middle: a lone dummy, three M3 units, the replica M3r,
the other three units and a second lone dummy. The units are common-centroid about the
replica, and the script stops with an error if their centroid is more than one grid step
(5 nm) off the replica's centre. M1 and its bias diode Mb1 sit to the left of the row with
their tops level with it, and the cascode M2 sits above M1. A drain band on met3 joins
node x across the top of M1 and the row. Raux lies under the row, so the unit sources
reach its upper plate through a met2 and met3 band, and its lower plate joins the sources
of M1 through a met2 and met3 sheet that runs down from M1.

| Device | Drawn as | Gate |
|---|---|---|
| M1 | 70 fingers of 1 um at L 0.15 | both ends, port g on the bar at its left |
| M2 | 60 fingers of 2.5 um at L 0.15 | both ends, port vcas on the bar at its left |
| M3a to M3f | 11 fingers of 4.55 um at L 0.18 each | both ends, joined along the row on met2, port ga above M3r |
| M3r | 2 fingers of 4.55 um at L 0.18, two dummy fingers at each end | diode on vrep |
| Mb1 | 8 fingers of 1 um at L 0.15, two dummy fingers at each end | diode on vbm_o |
| Raux | res_generic_po, 60 um wide and 3 um long, end contacts 0.2 um from the body | |

## Gates of the RF devices

SKY130's poly is unsilicided, so every finger of M1, M2 and M3 is contacted at both ends.
Each finger end gets a poly pad with two contact cuts, an mcon pair above them, and an
m1 and m2 strap along the row of pads. The two straps of a device are joined by a bar over
its left guard ring. The script prints each device's gate resistance from the drawn
geometry when it runs:

    alolin_rfcore: gate resistance M3 2.38 ohm (fingers 1.54, contacts 0.61, straps 0.23)

The finger part is R_sq W / (12 L nf) with 48.2 ohm a square, which is the distributed
value of a finger fed at both ends. Note that Magic's resistance extraction places each
gate at one point of its finger, so it reads the finger part about three times higher:
a single 4.55 um finger reads 374 ohm extracted against 122 ohm from the formula.

The table compares the printed formula with the resistance extraction at tt: the series
resistance at 2.44 GHz from `make review-rc-gate` less the printed strap part, and the
resistor that Magic puts between each finger's gate and its contacts.

| Device | Fingers and contacts by formula | Extracted less straps | Magic's finger resistor | Same, all fingers in parallel |
|---|---|---|---|---|
| M1 | 0.96 ohm | 1.37 ohm | 159 ohm | 2.28 ohm |
| M2 | 1.79 ohm | 3.83 ohm | 280 ohm | 4.66 ohm |
| M3 | 2.15 ohm | 6.47 ohm | 381 ohm | 5.77 ohm |

The review figure at g is lower than the parallel finger resistors because much of the
gate's extracted capacitance hangs on the strap side of them. It also holds the loss of
the body, through the gate-to-bulk capacitance, so it fell from 4.4 to 2.0 ohm when the
rings of M1 and M2 were strapped.

The strap size is a trade between resistance and capacitance at g and ga, which
detunes the input match. Taller straps and four-cut contacts lowered the extracted
resistance at ga from 6.9 to 4.3 ohm but added about 20 fF at ga and raised the noise
figure on the capacitance-only netlist.

## Diffusion context

Mb1 and M3r are inner fingers of a diffusion with two dummy fingers at each end, so that
their drawn SA and SB are close to the average of the fingers that they mirror. The
script writes each device's context to `build/layout/alolin_rfcore.lod` (fingers, first
active finger, active fingers, W, L, SA of the first finger and SD), which
`make review-lod` turns into a deck with per-finger SA and SB.

Every device has its own guard ring. All rings are tied by met1 to one vss rail between
the row and Raux, which is the only substrate ground of the cell. The generator puts met1
on the right side of a ring only, so the script adds an mcon row and met1 along the top
and bottom sides of the rings of M1 and M2. With li alone on those sides,
the extracted bulk of the fingers furthest from the right side sat up to 100 ohm from the
ring, and strapping them lowered the noise figure with resistance extracted by 0.15 dB
at ss_hot. The dummies have every
terminal on vss, so LVS drops them as shorted devices.

## Ports

| Port | Layer | Place |
|---|---|---|
| g | met1 | gate bar on the left side of M1 |
| ga | met2 | top gate row of the auxiliary row, above M3r |
| x | met3 | drain band above M1 and the row |
| s | met2 | sheet under M1 and Raux |
| sa | met2 | band over the upper plate of Raux |
| d | met3 | first drain leg at the top edge above M2 |
| vbm_o | met1 | gate-drain join of Mb1 |
| vrep | met4 | top edge above the replica |
| vcas | met1 | gate bar on the left side of M2 |
| vdd | met1 | pad at the top left, joined to nothing inside the cell |
| vss | met1 | rail between the row and Raux |

## Building and checking

    make layout
    signoff extract signoff/alolin_rfcore.toml
    signoff run signoff/alolin_rfcore.toml

`make layout` writes `build/layout/alolin_rfcore.gds`, the `.mag` views and the
context file, and netlists the schematic that the extraction is matched against.
`make picture` redraws `doc/alolin_rfcore.png` with KLayout's Python module
(`$PYTHON_EXE`). The GDS is never committed. `signoff extract` takes seconds and writes
the netlist with capacitance that the benches simulate, `build/extracted/alolin_rfcore.spice`.

The review runs of the drawing are `make review-rc-gate` (the series gate resistance at
2.44 GHz from the resistance extraction, against the capacitance-only one) and
`make review-lod` (the M1-to-Mb1 and unit-to-replica ratios with the drawn SA and SB).
`make review-rc-nets` runs the noise figure at 2.44 GHz, gain and S11 at ss_hot on the
whole LNA with each extraction of the core, then reruns the noise figure with the
extracted resistors of one core net at a time scaled by 1e-3, which shows the nets
whose resistance costs noise.

## Notes

- The generator forces alternate one-end gate contacts below L = 0.26 um. The RF devices
  are drawn with `min_allc 0 topc 0 botc 0`, so the generator draws no gate contact and
  the script draws its own at both ends. Contact cuts of the parent cell must never
  overlap the generator's, because overlapping cut grids fail licon.1 and ct.1.
- Each finger keeps its own contact rather than a shared strip, because Magic's
  resistance extraction treats a contact area as one node.
- The guard rings are moved out by the generator's `set_y_to_guard` to make room for
  the straps, and the script checks each ring against its finger model.
- The generator clamps a res_generic_po to 1.65 um long, so the script lowers its
  `lmin` to the length of Raux.
- The generator places the end contacts of a res_generic_po 1.985 um from its body.
  That poly is not part of the device that LVS and the models see, and at 20 um wide it
  added 4.6 ohm at each end of Raux, so the script sets `res_to_endcont` to 0.2 um.
  The single row of end contacts that remains adds about 70 ohm um at each end, which
  is why Raux is drawn 60 um wide and 3 um long rather than 20 um by 1 um.
- Raux is centred under the replica but never moved under M1, because the sheet from
  the sources of M1 would then cross the band of node sa.
- The met3 plates of x, sa, s and d cross the gate rows as 1 um legs rather than sheets,
  to keep the gate-to-drain capacitance down.
