# alolin_rfcore layout

The drawn core is one Magic Tcl script, `alolin_rfcore.tcl`, that places the kit's
device generators and joins them with straight metal. Every size sits in a variable at
the top of the script and must match the schematic of alolin_rfcore; LVS compares the
two, so a size changed in one place only fails the `lvs` check.

![alolin_rfcore](../doc/alolin_rfcore.png)

## Floorplan

The auxiliary row runs along the middle: a dummy, half the M3 units, the replica M3r,
the other half of the units and a second dummy, so the units are common-centroid about
the replica. M1 and its bias diode Mb1 sit to the left of the row with their tops level
with it, and the cascode M2 sits above M1. A drain band on met3 joins node x across the
top of M1 and the row. Raux lies under the row, so the unit sources reach its upper
plate through a wide met2 and met3 band, and its lower plate joins the sources of M1
through a met2 and met3 sheet that runs straight down from M1.

Every device has its own guard ring. All rings are tied by met1 to one vss rail between
the row and Raux, which is the only substrate ground of the cell. The dummies have every
terminal on vss, so LVS drops them as shorted devices.

## Ports

| Port | Layer | Place |
|---|---|---|
| g | met1 | gate bar on the left side of M1 |
| ga | met2 | end of the gate bus, right edge |
| x | met3 | drain band above M1 and the row |
| s | met2 | sheet under M1 and Raux |
| sa | met2 | band over the upper plate of Raux |
| d | met2 | top edge above M2 |
| vbm_o | met1 | gate-drain join of Mb1 |
| vrep | met4 | top edge above the replica |
| vdd | met1 | gate bar on the left side of M2 |
| vss | met1 | rail between the row and Raux |

## Building and checking

    make layout
    signoff extract signoff/alolin_rfcore.toml
    signoff run signoff/alolin_rfcore.toml

`make layout` writes `build/layout/alolin_rfcore.gds` and the `.mag` views, and
`make picture` redraws `doc/alolin_rfcore.png` with KLayout's Python module
(`$PYTHON_EXE`). The GDS is never committed. `signoff extract` takes seconds and
writes the netlist with capacitance that the benches simulate,
`build/extracted/alolin_rfcore.spice`.

## Notes

- The generator clamps a res_generic_po to 1.65 um long, so the script lowers its
  `lmin` to the length of Raux.
- Raux is centred under the replica but never moved under M1, because the sheet from
  the sources of M1 would then cross the band of node sa.
- M1 and the units take x on their inner stripes, so the gate bar over the left guard
  ring runs beside a source stripe rather than a drain.
- The finger pitch is read back from each drawn guard ring; the script stops if it
  does not fit the generator's rules.
