# Read swing after SAE on the drawn core

On the schematic a read's lowest bitline ended 1.42 to 1.48 times the split at SAE. With the core
drawn and extracted it ended 1.49 to 1.52 times at tt, ff and sf (split bench, `signoff sim`, commit
c53ade5), over the project row's 1.5 at ff.

## Cause

The waveforms of the split bench at ff (commit c53ade5, extracted core) show the chain from the detector to the wordline close:

| Event | Time after WLEN 50% |
|---|---|
| DETA 50% rising (trip) | 0.42 ns |
| SAE 50% | 0.50 ns |
| ISO 50% | 0.51 ns |
| STOP 50% | 0.52 ns |
| WL15 50% falling | 0.61 ns |

Once ISO closes the isolation pfets, the SA's input nodes leave the bitline and the low bitline
falls about 2.5 times faster (55 mV per 20 ps against 22). It keeps falling until the wordline is off,
about 0.1 ns later. STOP's nfet in each row fights the row's output pfet until GO and WLB have
turned that pfet off, so most of the STOP to WL delay is set by how hard STOP is driven. The drawn
STOP wire and the extracted DETB node added to it.

## Attempts

Each was run on the split bench at tt, ff and sf on the extracted core, in a copy of the project.

| Attempt | Change | Swing over split (tt, ff, sf) | Other rows |
|---|---|---|---|
| before | | 1.49, 1.52, 1.50 | split_terms 3.03 at tt |
| 1 | STOP nfet of each row 9 um (was 6) | 1.50, 1.52, 1.51 | the larger STOP load cancels the stronger pull-down |
| 2 | STOP gate pfet 32 um (was 22) | 1.39, 1.43, 1.40; ss 1.33, fs 1.36 | split_terms 2.04 at ss (2.06 before), sae_delay 4 ps longer |
| 3 | row output pfet 9 um (was 12), STOP nfet 8 um | 1.46, 1.49, 1.47 | WL rise slower, not run on the wldrv bench |

## Fix

The STOP gate's pfet is 32 um (attempt 2). It meets the row at all five corners on the extracted
core. split_terms keeps its margin at ss only just, because DETB now drives more gate and SAE comes
4 ps later.
