#!/usr/bin/env python3
import sys

import numpy as np

import macro
import stimulus
import waveform

# Each meter of benches/charge.sp is a small resistor in a block's supply feed, read as the voltage
# across it. With 0 V sources in the feeds the operating point had not been found after 13 minutes,
# when the run was stopped; with these meters it is found by gmin stepping in a few minutes.
METER_OHMS = 0.1

# The meter of each block, the name it is printed under, and its domain. The header's feed (pwr)
# carries every VDDP block, so its own share is what is left once they are taken out.
BLOCKS = [
    ("v(xmacro.vddp,xmacro.vddp_xctlbuf)", "ctlbuf", "VDDP"),
    ("v(xmacro.vddp,xmacro.vddp_xdec)", "rowdec", "VDDP"),
    ("v(xmacro.vddp,xmacro.vddp_xwl)", "wldrv", "VDDP"),
    ("v(xmacro.vddp,xmacro.vddp_xpre)", "precharge", "VDDP"),
    ("v(xmacro.vddp,xmacro.vddp_xwdrv)", "wdrv", "VDDP"),
    ("v(xmacro.vddp_xcore,xmacro.xcore.vddp_xreplica)", "replica", "VDDP"),
    ("v(xmacro.vddp_xcore,xmacro.xcore.vddp_xsaedrv)", "saedrv", "VDDP"),
    ("v(xmacro.vddp_xcore,xmacro.xcore.vddp_xsa)", "sa", "VDDP"),
    ("v(vdd,xmacro.vdd_xarray)", "array", "VDD"),
    ("v(xmacro.vdd_xcore,xmacro.xcore.vdd_xreplica)", "replica_cells", "VDD"),
    ("v(vdd,xmacro.vdd_xout)", "outlatch", "VDD"),
    ("v(vdd,xmacro.vdd_xdone)", "done", "VDD"),
]
# benches/charge_extracted.sp meters the extracted core at its pins, in place of its three blocks.
CORE_BLOCKS = {"replica", "saedrv", "sa", "replica_cells"}
EXTRACTED_BLOCKS = [block for block in BLOCKS if block[1] not in CORE_BLOCKS] + [
    ("v(xmacro.vddp,xmacro.vddp_xcore)", "core", "VDDP"),
    ("v(vdd,xmacro.vdd_xcore)", "core_cells", "VDD"),
]
HEADER = "v(vdd,xmacro.vdd_xpwr)"
CONTROLLER = "i(vddc)"
TOTAL = "i(vdd)"


def charge(waves, probe, start, stop):
    """Charge in C drawn through the probe over [start, stop]; a meter's voltage is turned into current."""
    scale = 1 / METER_OHMS if probe.startswith("v(") else 1
    return waveform.average(waves.time, waves[probe], start, stop) * (stop - start) * scale


def per_cycle(waves, schedule, probe):
    """Mean charge of the window's writes and of its reads, each from its CLK 50% to the next."""
    start, stop = schedule.measure["window"]
    stop = min(stop + stimulus.EDGE, waves.time[-1])
    sums = {"write": [], "read": []}
    for cycle in schedule.cycles:
        end = schedule.next_clk(cycle) + stimulus.EDGE / 2
        if cycle.clk50 >= start and end <= stop:
            sums[cycle.kind].append(charge(waves, probe, cycle.clk50, end))
    if not sums["write"] or not sums["read"]:
        raise waveform.MeasError(f"the window holds {len(sums['write'])} writes and {len(sums['read'])} reads")
    return float(np.mean(sums["write"])), float(np.mean(sums["read"]))


def main(blocks):
    vdd = waveform.env_float("SIGNOFF_VDD")
    schedule = stimulus.avgcur()
    probes = [probe for probe, _, _ in blocks] + [HEADER, CONTROLLER, TOTAL]
    waves = macro.load("charge", schedule, probes)
    wrong, hold, _, _ = macro.compare_reads(waves, schedule, vdd)
    if wrong or hold:
        raise waveform.MeasError(f"{wrong} bits read wrong and {hold} moved in writes, so the charge is not that of working accesses")

    vddp = np.zeros(2)
    for probe, name, domain in blocks:
        write, read = per_cycle(waves, schedule, probe)
        if domain == "VDDP":
            vddp += (write, read)
        waveform.emit(f"q_{name}_write_pc", write * 1e12)
        waveform.emit(f"q_{name}_read_pc", read * 1e12)
    header = np.array(per_cycle(waves, schedule, HEADER))
    for label, value in zip(("write", "read"), header - vddp):
        waveform.emit(f"q_pwr_{label}_pc", value * 1e12)
    for label, value in zip(("write", "read"), per_cycle(waves, schedule, TOTAL)):
        waveform.emit(f"q_vdd_{label}_pc", -value * 1e12)
    for label, value in zip(("write", "read"), per_cycle(waves, schedule, CONTROLLER)):
        waveform.emit(f"q_controller_{label}_pc", -value * 1e12)


if __name__ == "__main__":
    try:
        main(EXTRACTED_BLOCKS if sys.argv[1:] == ["extracted"] else BLOCKS)
    except waveform.MeasError as error:
        sys.exit(f"charge: {error}")
