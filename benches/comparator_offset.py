"""Input-referred comparator offset from the ramp written by comparator_offset.sp."""
import os
import sys

import numpy as np

DATA_NAME = "comparator_offset.txt"
MIN_DECISIONS = 100
RANGE = 0.100  # the ramp must reach this far on each side (V)
STEP_MAX = 0.75e-3  # coarsest decision step allowed at the transition (V)


class OffsetError(Exception):
    pass


def read_samples(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    need = ["time", "v(clk)", "vin", "vout"]
    if header != need:
        raise OffsetError(f"{path}: columns {header}, expected {need}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise OffsetError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(need) or not np.all(np.isfinite(table)):
        raise OffsetError(f"{path}: malformed table")
    return table[:, 1], table[:, 2], table[:, 3]


def decisions(clock, vin, vout):
    """Pair the input at each clock fall with the latched output at the next rise.

    The grid has one point at the start of every clock edge, so a point with the clock
    high is the start of evaluation and the point after it is the next rising edge.
    """
    threshold = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() < 0.5:
        raise OffsetError("clock column does not toggle")
    high = clock > threshold
    inputs, outputs = [], []
    for k in range(1, len(clock)):
        if high[k - 1] and not high[k]:
            inputs.append(vin[k - 1])
            outputs.append(vout[k] > 0)
    if len(inputs) < MIN_DECISIONS:
        raise OffsetError(f"only {len(inputs)} decisions, expected at least {MIN_DECISIONS}")
    return np.array(inputs), np.array(outputs)


def offset(inputs, outputs):
    """Differential input (V) at which OUTP turns high on a rising ramp, and the step there."""
    if np.any(np.diff(inputs) <= 0):
        raise OffsetError("input ramp is not rising")
    if inputs[0] > -RANGE or inputs[-1] < RANGE:
        raise OffsetError(f"ramp spans {inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV, "
                          f"short of +-{RANGE * 1e3:.0f} mV")
    changes = np.flatnonzero(outputs[1:] != outputs[:-1])
    if len(changes) == 0:
        raise OffsetError("ramp does not contain the transition "
                          f"({inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV, all "
                          f"{'high' if outputs[0] else 'low'})")
    if len(changes) > 1 or outputs[0]:
        raise OffsetError(f"decisions are not a single low-to-high step ({len(changes)} changes)")
    k = changes[0]
    step = inputs[k + 1] - inputs[k]
    if step > STEP_MAX:
        raise OffsetError(f"step of {step * 1e3:.3f} mV at the transition, "
                          f"coarser than {STEP_MAX * 1e3:.2f} mV")
    return (inputs[k] + inputs[k + 1]) / 2, step


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        value, step = offset(*decisions(*read_samples(os.path.join(folder, DATA_NAME))))
    except (OSError, OffsetError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {value * 1e3:.4f}")
    print(f"offset_step_mv = {step * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
