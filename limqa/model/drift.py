"""How far the temperature may move after a calibration before NARROW must be calibrated again."""

import numpy as np

from limqa.model.tank import BACK_OFF

TEMPERATURES = (-40.0, -15.0, 10.0, 27.0, 55.0, 85.0)
Q_WINDOW = (40.0, 150.0)


def q_holds(point, held, cap):
    """Q of the held code still inside its window (a growing pair reads negative)."""
    return Q_WINDOW[0] <= point.q(held, cap) <= Q_WINDOW[1]


def margin_holds(point, held, cap):
    """The code margin is onset - held, so it stays at two or more exactly while held + 1 is stable."""
    return point.q(held + 1, cap) > 0


def interval(model, vdd=None, step=1.0, **options):
    """For every calibration temperature, how far each way its held code keeps each rule.

    Returns one row per calibration temperature, and for each rule ("q" and "margin") the
    smallest temperature change that breaks it from any calibration temperature, None if
    none does inside the fitted range. On the model at one supply.
    """
    low, high = model.temperatures[0], model.temperatures[-1]
    temperatures = np.arange(low, high + step / 2, step)
    points = [model.at(vdd, temp, **options) for temp in temperatures]
    rules = {"q": q_holds, "margin": margin_holds}
    rows = []
    for k, point in enumerate(points):
        cal = point.calibrate()
        held, cap = cal["held"], cal["cap"]
        row = {"cal_temp": float(temperatures[k]), "held": held, "cap": cap, "q": float(point.q(held, cap))}
        for rule, keeps in rules.items():
            for side, walk in (("colder", range(k - 1, -1, -1)), ("hotter", range(k + 1, len(points)))):
                broken = next((j for j in walk if not keeps(points[j], held, cap)), None)
                row[f"{rule}_{side}"] = None if broken is None else abs(float(temperatures[broken] - temperatures[k]))
        rows.append(row)
    worst = {}
    for rule in rules:
        ends = [row[f"{rule}_{side}"] for row in rows for side in ("colder", "hotter")
                if row[f"{rule}_{side}"] is not None]
        worst[rule] = min(ends) if ends else None
    return rows, worst


def end_to_end(model, vdd=None, **options):
    """Calibrate at one end of the temperature range and look at the other."""
    low, high = model.temperatures[0], model.temperatures[-1]
    result = {}
    for cal_temp, other in ((high, low), (low, high)):
        point = model.at(vdd, cal_temp, **options)
        cal = point.calibrate()
        far = model.at(vdd, other, **options)
        onset = far.onset(cal["cap"])
        q = far.q(cal["held"], cal["cap"])
        result[(cal_temp, other)] = {
            "held": cal["held"], "cap": cal["cap"], "q": q,
            "gain_db": far.peak_gain_db(cal["held"], cal["cap"])[1] if q > 0 else None,
            "margin": None if onset is None else onset - cal["held"], "back_off": BACK_OFF}
    return result
