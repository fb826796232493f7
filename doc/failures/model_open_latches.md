# Model blind to input latches that open during an access

The first model took the latched address, data, WE and FAST once, at WLEN's rise, and used those
copies to the end of the access. The controller's bench then passed with two faults planted by hand
in scratch copies of the controller: the input latches closed by CLK alone (no longer held by the
start flop), and the WE latch no longer held through the done event. On transistors either one
moves the wordline or the data during an access, and the second is the failure that the
controller's comment on WE describes, in which the SAs kept a read's word through the writes after
it.

## Fix

The model marks the access undefined when any latch output moves between WLEN's rise and the done
event: the word read goes to Q as unknown, and a write leaves both the old and the new address
unknown. WE moving while the done event is still high makes Q unknown. With this the controller's
bench reports 851 and 826 failures on the two scratch copies (`python3 meas/ctrl.py`, commit aaa76f1), and none on
the controller as it is.
