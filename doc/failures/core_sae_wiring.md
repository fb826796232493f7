# Sense-enable path slow on the first extracted core

The first drawn core put the four SAE groups of haust_saedrv in the logic block over the SA row,
spread over two tiers, with their outputs taken to the SA rails through the bus at the row's
end. The extracted wiring on the sense-enable nets was 39 fF on DETB, 33 fF on SAE, 44 fF on
SAET and 44 fF on ISO, against the 10 fF that the schematic estimated for each. On the split
bench, with the core extracted, the trip-to-SAE delay was 123 ps at tt and 157 ps at fs (58 and
73 ps on the schematic), split_terms fell to 1.94 at fs, and at ss the second read found the
bitlines not yet precharged, so the bench gave no figure.

The four groups are now one group of four times the width, placed with the detector at the
start of the logic block's first tier, next to the bus. Joining their internal nodes changes
nothing in a read, since the groups were driven alike. SAE, ISO and SAET still run the length
of the SA row on met1 rails of a few tens of ohms, so the far SA fires within a picosecond of
the near one. The extracted wiring is now 33 fF on DETB, 15 fF on SAE, 31 fF on SAET and 30 fF
on ISO, of which about 15 fF on each of SAET and ISO is the rail beside its neighbours in the
SA row.

| Corner | trip to SAE, extracted (ps) | on the schematic (ps) | split_terms, extracted |
|---|---|---|---|
| tt | 103 | 58 | 3.01 |
| ss | 166 | 91 | 2.06 |
| ff | 74 | 40 | 3.73 |
| sf | 126 | 70 | 3.03 |
| fs | 134 | 73 | 2.28 |

Figures from `signoff sim signoff/haust.toml split --samples 0` at each corner, fast mode. The
schematic column is the netlist without the wire estimates, which left the core's netlists once
it was drawn.
