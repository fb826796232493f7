# Taps flush with the ends of their implants

## Cause

layout/core.py drew each tap strip of the SA row and of the logic rows over the full length of its
nsdm or psdm stripe, so at the ends of those rows the tap's edge lay on the implant's edge: 12
places below the 0.125 um enclosure of diffusion and tap by implant (nsd.5a, psd.5a), 6 of each.
The kit's KLayout deck here (sky130A_mr.drc) has no such rule and Magic's rules did not flag them,
so the drc check of signoff/haust_core.toml passed; a KLayout run with these rules found them.

## Fix

tap_strip draws the tap alone inset from the strip's ends; li and met1 still run the full length.
The SA column cell's taps stop 0.135 um short of its sides (0.125 um of implant beyond the row's
end taps, 0.27 um between neighbours' taps), the logic rows' taps 0.13 um inside their implants.
core.py stops and lists the places if any diffusion or tap is under 0.125 um inside its implant;
with the insets set to 0 it lists the same 12 places. DRC and LVS of signoff/haust_core.toml pass,
the area stays 4254.5 um2, and the extracted netlist differs only in one VDDP-VSS capacitance, by
0.01 fF.
