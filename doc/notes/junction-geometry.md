# Junction geometry

The kit's model cards leave their junction section empty, so BSIM-CMG takes its default unit capacitances (CJS 5e-4 F/m², CJSWS 5e-10 F/m) times the instance parameters ASEJ, ADEJ, PSEJ and PDEJ. These default to zero, and the kit's CDL and extracted cell netlists do not set them either. A transistor written without them has no source or drain junction at all.

## Basis

We give each fin a source and a drain of its own, each a rectangle of the fin width by half the contacted gate pitch, with its full perimeter:

| Quantity | Value | From |
|---|---|---|
| Fin width | 6.5 nm | the kit's fin |
| Source or drain length | 27 nm | half of the 54 nm contacted gate pitch, the share of one device where two gates share a diffusion |
| Area a fin and junction | 175.5e-18 m² | 6.5 nm × 27 nm |
| Perimeter a fin and junction | 67 nm | 2 × (6.5 nm + 27 nm) |
| Capacitance a fin and junction, zero bias | about 0.034 fF | area at CJS plus perimeter at CJSWS |

The perimeter term is 380 times the area term, so the choice of perimeter decides the figure. We keep the whole perimeter. A smaller one (the two fin ends alone) would need an argument from drawn layout, which does not exist for any analog block, and it would flatter every speed figure.

## Where it is written

- Every device in spice/ carries `asej`, `adej`, `psej` and `pdej` as a product of its fin count and the figures above. tests/test_junction.py fails on a device whose geometry is missing or not that of its nfin.
- Every deck that a bench writes goes through howl/spice.run, which stamps the same geometry on any kit FinFET line that has none and refuses a line with only part of it.
- The kit's flip-flops are stamped too. Corner.preamble includes a copy of signoff's netlist in which every device of the extracted kit cells carries the geometry of its fins, and the CDL cells that some benches use in their place get it when they are written. The flip-flops' own layout parasitics are kept as extracted.

A zero-bias figure at the drain of a 4-fin nMOS (ngspice `show`, tt): cjdt 0.115 fF with the geometry, 0 without.

## What moved

With the geometry on every hand-written device, and before any re-sizing, band 31 at code 479 fell from 6.00 to 4.45 GHz at tt, from 5.66 to 4.15 GHz at ss and from 6.24 to 4.74 GHz at ff (landed vco deck, schematic, design review, sixth round). The ring's re-sizing and each block's rerun are in their own notes.
