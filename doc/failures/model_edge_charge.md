# Model's replica term too short

The first model bench took C_RBL as the replica bitline's capacitance during the discharge, 88 fF
at tt and 96 fF at ss, with I_rcell the harmonic mean of one replica cell's current over the swing
from VDD to the detector's trip. The model then read 6 to 7.5% faster than the transistors
(`signoff sim signoff/haust.toml model`, tt and ss, extracted core), because its replica term was
about 40% short of the one measured in the macro's own read.

## Cause

When the precharge lets go and the replica wordlines rise, their edges couple charge onto RBL
while it is still at VDD. RBL rises about 0.13 V above VDD at tt before it starts to fall, and the
cells must remove that charge before the C dV part of the discharge begins. The replica deck
measures it with RBL held at VDD by a source, against a current that steps to its final value at
the data wordline's 50% point, where the model's t_wl ends: 40 fC in fast mode and 27 fC in safe
mode at tt, where RWLF stays low.

## Fix

The model's replica term is (C_RBL (VDD - Vtrip) + Q_edge) / (N I_rcell), with one edge charge for
each speed, and C_RBL stays the read capacitance alone. The model bench measures Q_edge at each
corner in the speed of its run. With it the model was within 0.5 to 1.8% of the transistors at tt,
ss and ff in the runs made while it was built.
