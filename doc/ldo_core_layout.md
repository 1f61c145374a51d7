# ldo_core layout

The core (error amplifier, push-pull stage, MP2, Cc, Cq, Cn, Cm and Rm, and
the light-load recovery block ldo_sink) is drawn by
layout/ldo_core.py, which places the kit's PCells one at a time and draws
every wire itself. `make layout` runs it in KLayout's batch mode and writes
build/gds/ldo_core.gds and doc/img/ldo_core.png; neither is edited by hand,
and the GDS is not committed. The GDS carries no dates, so the same script
writes the same file.

![ldo_core](img/ldo_core.png)

## Floorplan

From left to right:

- NMOS column in one substrate tap ring with a rung between rows: the
  push-pull stage's NMOS side (M20, M21, M21C), the cascodes M14/M15 with
  the sink diode M23, and the fold sinks M12/M13 in two rows, interdigitated
  with dummies and in the opposite order in the second row. Above them the
  sink's NMOS in two rows: `rec_out` with the output devices (XSINK.XMSK,
  and XSINK.XMSS 80u/1u in four fingers at the channel end), and
  `rec_logic` with the small ones (the enable logic and comparator load,
  the copies of M20 XMCS and XMCF, and the fast path's chain XMDN, XMDX,
  XMK1 at the channel end).
- Routing channel with one vertical Metal3 spine for every net that leaves
  a row. Ports are labelled on their spines (Metal3).
- PMOS column, from the bottom: the VDD well with the small devices (M9,
  M22, M9B and the pull-ups MU1-MU4), MP2 with its replica M18 in the
  middle of the row, and the mirrors in two rows with dummies (M16 and M17
  interdigitated between two pairs of M19 fingers, the other eight M19
  fingers in the second row); the input pair M10/M11 in a well of its own
  tied to NT, in two rows that form a common centroid (ABBA over BAAB)
  with a dummy at each end; the sink's comparator pair XCA/XCB side by
  side in one PCell with a shorted dummy at each end, in a well tied to
  their common source CS; and the sink's other PMOS in a second VDD well
  (`rec_p`: XMDP, XMK2, XMKI, XMRF, XMRS; `rec_plogic`: the inverters, the
  latch's pull-ups, XCE and XCT).
  The recovery PMOS have a VDD well of their own above the input pair's
  rather than rows in the first VDD well: rows added there would have
  pushed the pair's well up and lengthened the spines of VCB, FA and NT.
- Capacitor column: Cc and Cm as cap_cmim, with Cq, Cn and Rm (one upright
  rppd) beside Cc. Rm's upper head rises to Cm's bottom plate on Metal5;
  Cn's bottom plate overlaps Cc's (both VCB) and its top plate joins Cq's
  (both G1) on TopMetal1, so Cn has no strap of its own. Above Cm: the
  sink's Ci (45 x 45 um), with XSINK.XRD (one upright rhigh, w 1u, l 3.7u)
  in the gap below it near its right edge; its upper head rises to Ci's
  bottom plate (VSS) on Metal5. The kit's rhigh PCell draws its EXTBlock
  (111/0) and nSD (7/0) as its rppd draws EXTBlock, and Magic reads this GDS
  rather than writing one, so the layers that Magic's own GDS would lack
  are there; LVS sees XRD as an rhigh of w 1u and l 7.4u.

The sink thus lies in a band above the older circuits across
all three columns, and the older circuits and their wires are where they
were, except that the channel is wider (see below) and that Cm's strap to
G1 now runs at 72.6 um instead of 51.1 um, in the gap between the VDD well
and the pair's well, clear of V1's spine and tracks.

Every row has its own Metal2 tracks above and below the active. Sources,
drains and gates rise to them on Metal1. NMOS tracks reach the spines on
Metal2, PMOS tracks on Metal4, and the capacitor straps on Metal4 and then
Metal5 over the channel. A strap takes the lowest height in its
capacitor's span that crosses no spine of V1, VCB or VFB and runs 3 um or
more from their PMOS tracks, where one exists (Cm's strap to G1 moved this
way).

The channel has 24 lanes, 5 more than before. Seven of the sink's nets
(SI, SN, CS, COB, ES, EQB, EQ) run on the lane of an older net that ends
below them (VOUTC, VCB, NT, VFB, VREFF, VBNC, VOUT); the script checks
that the two pieces of a lane stay 1 um or more apart. The five that need
a lane of their own (NSD, SX, SP, CO, CB) sit right of VCB and left of
V1, so of V1's wires only its one NMOS track is longer. NSD shared VBS's
lane at first, but with a smaller Cc (the planted fault cc_undersized)
XRD's strap came below VBS's end.

### Sizes

Each recovery device appears once in the script's DEV table as in its
netlist (kind, drain gate source, w, l, fingers); Cn, Ci and XRD are in
CAPS and RD. The rows list device names, and `chain()` builds the PCells
from the table: a device shares the PCell before it when its finger width
and length are the same and it has a net in common with that PCell's last
stripe, otherwise it starts a new PCell. A change of a width, a length or a
finger count is one number in the table. While the core still held the
G1 boost (failures item 39), nine such changes at once (XMSS
ng 4, XBK2 128u/16, XCA 10u/1.2u, XLN3 1u, XMRS l 6u, XBK1 24u/3, Cn 13 x
12 um, Cd 32 x 30 um, XRD 1.5u/9u) drew with DRC clean and LVS matching
against a schematic with the same sizes (`signoff run signoff/ldo_core.toml
--only drc` and `--only lvs`, in a scratch copy).

VBN reaches no device in the core; it keeps a short spine with its pin.

## Results

From `signoff run signoff/ldo_core.toml` (signoff 1.6c, SIGNOFF PASS in
about 35 s) on the layout drawn by this script from ip/ as of 2026-12-25. The
row uses Magic's extraction of the drawn core (capacitance only) driving the
schematic pass array, divider and 100 pF, with ideal bias units and a 120
Ohm load (benches/core.sp).

| Item | Result |
|---|---|
| Size | 239.6 x 172.0 um (41217 um^2; was 233.6 x 111.7 um, 26086 um^2) |
| DRC, kit deck | 0 errors |
| LVS | 65 devices and 12 ports match (was 26 devices) |
| rhigh XRD | extracted as rhigh w=1u l=3.7u between NSD and VSS |
| Wiring capacitance | 1104 fF in all (was 758.5 fF) |
| Planted fault cap_plate_via_missing | caught by LVS |

| Corner | VOUT at 10 mA (1.164-1.236 V) |
|---|---|
| tt | 1.2003 V |
| ss_cold | 1.2002 V |
| ss_hot | 1.2003 V |
| ff_hot | 1.2005 V |

Wiring capacitance of the nets that matter, total of every capacitor on the
net in build/extracted/ldo_core.spice (`signoff extract
signoff/ldo_core.toml`), before (the layout and schematic of commit 0f8cf14)
and after:

| Net | Before | After | Why it changed |
|---|---|---|---|
| V1 | 60.9 fF | 62.8 fF | its NMOS track longer by the new lanes; ENH, BGOOD, VBP and VDD spines now reach the band and cross its PMOS tracks |
| VCB | 93.4 fF | 97.2 fF | Cn's bottom plate (Metal5 to substrate); its two PMOS tracks and Cc's strap longer; G1's spine no longer beside it |
| VFB | 18.4 fF | 25.8 fF | XCA's gates: the comparator row's track over the CS well, the spine up to that row beside VREFF's |
| VM | 177.3 fF | 179.9 fF | its NMOS track longer; no new connection |
| G1 | 102.9 fF | 105.1 fF | no new connection; Cm's strap moved (see above) |
| VOUT | 46.7 fF | 67.3 fF | XMSS and XMSK drains (a 1 um track in rec_out), spine up to the band |

The largest wiring loads are on VSS (466 fF), VDD (227 fF) and VM
(180 fF). Nothing new connects to V1.

The script also prints its own margins to two rules from the shapes it drew
(the kit's deck judges both; `make layout`). N+ outside a well lies at most
13.6 um from a substrate tie (LU.b, 20 um), in the tall rec_out row. The
least space beside a wide line is 0.62 um on Metal1 (rule 0.22 um), 0.50 um
on Metal2 and Metal4 and 0.70 um on Metal3 (rule 0.24 um). Metal5 has
nothing within 1 um, and no TopMetal2 is drawn.

## Building

The kit's PCell library writes and deletes fixed files in the temporary
folder while it loads, so two KLayout runs that share one collide (with a
shared folder, one of twelve runs in six simultaneous pairs failed with
FileNotFoundError and no SG13_dev library). `make layout` gives KLayout
TMPDIR=build/tmp of the tree it builds. Two clones of the repository with
this change, `make layout` in both at once six times: every run exited 0
and the two GDS were identical each time, and identical to the one built
here. With the core as drawn now (sink only), two fresh clones ran `make
layout` at once three times: every run exited 0 and all GDS were identical.

## Not covered

- The rest of the regulator (bias, soft start, pass array, divider, output
  capacitor) is not drawn. signoff/ldo.toml simulates every row of the
  regulator with this core extracted and the other cells as schematics.
- Wire resistance is not extracted (parasitics "c").
