import math

FULL_STEP = 0.6          # V, a full-scale output step
FIRST_COMPARED = 3       # transfers 1 and 2 after the release are left out
RESET_BAND = 10e-3       # V, the output in reset
RELEASE_SHARE = 0.5      # the first transfer must move by at least this share of its ideal step
REACH_SHARE = 0.8        # the increments must reach this share of a full step in both signs


class CompareError(Exception):
    pass


def outputs_by_cycle(record, name):
    cycles = [int(round(value)) for value in record["cycle"]]
    if len(set(cycles)) != len(cycles):
        raise CompareError(f"the {name} record repeats a cycle")
    return dict(zip(cycles, (float(value) for value in record["vout"])))


def compare(transistor, model, release, ideal_steps):
    """Per-transfer increments of the model against the transistor run.

    transistor and model hold cycle and vout columns (the output at the end of each phase 1).
    ideal_steps[t - 1] is Cs/Ci (vid - s vref) for transfer t, which happens in cycle
    release + t - 1, so its increment is vout[release + t] - vout[release + t - 1].
    """
    measured = outputs_by_cycle(transistor, "transistor")
    modelled = outputs_by_cycle(model, "model")
    transfers = len(ideal_steps)
    needed = range(release - 1, release + transfers + 1)
    for name, values in (("transistor", measured), ("model", modelled)):
        missing = [cycle for cycle in needed if cycle not in values]
        if missing:
            raise CompareError(f"the {name} record lacks cycle {missing[0]} "
                               f"({len(missing)} of {len(needed)} missing)")
    if transfers < FIRST_COMPARED:
        raise CompareError(f"{transfers} transfers leave none to compare")

    # void runs
    held = [cycle for cycle in sorted(measured) if cycle <= release and abs(measured[cycle]) > RESET_BAND]
    if held:
        raise CompareError(f"void run, the transistor output is {measured[held[0]] * 1e3:+.1f} mV "
                           f"in reset (cycle {held[0]})")
    first = measured[release + 1] - measured[release]
    if abs(first) < RELEASE_SHARE * abs(ideal_steps[0]):
        raise CompareError(f"void run, the transistor output moved {first * 1e3:+.1f} mV at the "
                           f"release against an ideal {ideal_steps[0] * 1e3:+.1f} mV")
    increments = [measured[release + t] - measured[release + t - 1] for t in range(1, transfers + 1)]
    if max(increments) < REACH_SHARE * FULL_STEP or min(increments) > -REACH_SHARE * FULL_STEP:
        raise CompareError(f"void run, the transistor increments reach {max(increments):+.3f} and "
                           f"{min(increments):+.3f} V, {REACH_SHARE * FULL_STEP:.2f} V is needed "
                           f"in each sign")

    # worst increment difference
    worst, worst_transfer = -1.0, None
    for transfer in range(FIRST_COMPARED, transfers + 1):
        before, after = release + transfer - 1, release + transfer
        difference = abs((modelled[after] - modelled[before]) - (measured[after] - measured[before]))
        if not math.isfinite(difference):
            raise CompareError(f"transfer {transfer} gives no finite difference")
        if difference > worst:
            worst, worst_transfer = difference, transfer

    return {
        "step_error_pct": 100 * worst / FULL_STEP,
        "worst_transfer": worst_transfer,
        "out_peak_v": max(abs(measured[cycle]) for cycle in needed),
        "model_peak_v": max(abs(modelled[cycle]) for cycle in needed),
        "compared": transfers - FIRST_COMPARED + 1,
    }
