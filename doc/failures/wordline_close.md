# Wordline close from STOP too slow

The first cut took STOP through an inverter into the NAND of each wordline driver row, so STOP
reached the WL through three stages. Its comment claimed 224 ps from STOP to WL 50% at ss. With
the 1.2 um access devices a WL carries about five times the gate load it had, and the row was
resized for a 0.2 ns rise. The same three-stage path then took about 210 ps in the wldrv bench at
ss, against 0.10 ns, because each stage costs 70 to 80 ps at ss, -40 C.

Two one-stage rows were tried in the same bench at ss:

| Row | Cell | STOP to WL 50% | STOP load a row |
|---|---|---|---|
| three stages (first cut's order) | 1.2 um access | 206 ps | 2.2 fF |
| NOR output, STOP pfet in series with the output pfet | first cut's 0.15 um access | 91 ps | 7.4 fF |
| STOP nfet on the WL, GO and WLB turn the output pfet off after it | 1.2 um access | 90 ps | 8.2 fF (148 fF for all 18 rows) |

The NOR output was not carried over to the new cell, since both of its series pfets would have
had to grow with the WL load, and STOP drives one of them in every row.

The last one is in haust_wlrow. STOP's nfet overpowers the output pfet for the two stages that GO
and WLB take to turn it off. The STOP net now carries about 150 fF from 18 rows, against about
40 fF in the first cut, so the STOP buffer in the SAE driver has to be sized for it, and the close
net costs more charge than the charge table allows for it (45 fF).
