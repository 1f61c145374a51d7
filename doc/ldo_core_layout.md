# ldo_core layout

The core (error amplifier, push-pull stage, MP2, Cc, Cq, Cm and Rm) is
drawn by layout/ldo_core.py, which places the kit's PCells one at a time and
draws every wire itself. `make layout` runs it in KLayout's batch mode and
writes build/gds/ldo_core.gds and doc/img/ldo_core.png; neither is edited by
hand, and the GDS is not committed.

![ldo_core](img/ldo_core.png)

## Floorplan

From left to right:

- NMOS column in one substrate tap ring with a rung between rows: the
  push-pull stage's NMOS side (M20, M21, M21C), the cascodes M14/M15 with
  the sink diode M23, and the fold sinks M12/M13 in two rows, interdigitated
  with dummies and in the opposite order in the second row.
- Routing channel with one vertical Metal3 spine for every net that leaves
  a row. Ports are labelled on their spines (Metal3).
- PMOS column in the VDD well: the small devices (M9, M22, M9B and the
  pull-ups MU1-MU4), MP2 with its replica M18 in the middle of the row, and
  the mirrors in two rows with dummies. M16 and M17 are interdigitated
  between two pairs of M19 fingers, and the other eight M19 fingers fill
  the second row.
- The input pair M10/M11 in a well of its own tied to NT, in two rows that
  form a common centroid (ABBA over BAAB) with a dummy at each end.
- Capacitor column: Cm and Cc as cap_cmim, with Cq and Rm (one upright
  rppd) beside Cc. Rm's upper head rises to Cm's bottom plate on Metal5.

Every row has its own Metal2 tracks above and below the active. Sources,
drains and gates rise to them on Metal1. NMOS tracks reach the spines on
Metal2, PMOS tracks on Metal4, and the capacitor straps on Metal4 and then
Metal5 over the channel.

VBN reaches no device in the core since its capacitor was removed. It keeps
a short spine with its pin so that the core's ports stay those of the
regulator.

## Results

From `signoff run signoff/ldo_core.toml` (SIGNOFF PASS in 11-15 s) on the layout
of commit e1be5d0, which has not changed since; a run at commit b87f1b2 on
2026-12-24 gave the same VOUT figures. The row uses Magic's extraction of the drawn core
(capacitance only) driving the schematic pass array, divider and 100 pF, with
ideal bias units and a 120 Ohm load (benches/core.sp).

| Item | Result |
|---|---|
| Size | 233.6 x 111.7 um (26086 um^2) |
| DRC, kit deck | 0 errors |
| LVS | 26 devices and 12 ports match |
| Wiring capacitance | 758.5 fF in all |
| Planted fault cap_plate_via_missing | caught by LVS |

| Corner | VOUT at 10 mA (1.164-1.236 V) |
|---|---|
| tt | 1.2003 V |
| ss_cold | 1.2002 V |
| ss_hot | 1.2003 V |
| ff_hot | 1.2005 V |

The largest wiring loads are on VSS (338 fF), VBS (206 fF), VDD (188 fF)
and VM (177 fF). V1, the amplifier's high-impedance output, carries 61 fF
and VCB, Cc's inner node, 93 fF (`signoff extract signoff/ldo_core.toml`,
same layout).

The script also prints its own margins to two rules from the shapes it drew
(the kit's deck judges both). N+ outside a well lies at most 13.6 um from a
substrate tie (LU.b, 20 um). The least space beside a wide line is 0.62 um
on Metal1 (rule 0.22 um), 0.50 um on Metal2 and Metal4 and 0.70 um on
Metal3 (rule 0.24 um). Metal5 has nothing within 1 um, and no TopMetal2 is
drawn.

## Not covered

- The rest of the regulator (bias, soft start, pass array, divider, output
  capacitor) is not drawn. signoff/ldo.toml simulates every row of the
  regulator with this core extracted and the other cells as schematics.
- Wire resistance is not extracted (parasitics "c").
