import hashlib
import json
from dataclasses import asdict
from pathlib import Path

import numpy as np

from serviceage.devices.vt import curve_name, idvg, idvg_path, linear_vds
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed

ALPHA_LIMITS = (0.5, 3.0)
FIRST_ORDER_VDS = 1.2         # V, the fits that the first-order derates and the ring use
VT_CLEARANCE = 1e-3             # V, the fitted Vt stays this far below the range


class FitError(ServiceageError, ValueError):
    pass


def parameter(result, name):
    return {"value": float(result.params[name].value), "stderr": float(result.params[name].stderr)}


def converged(result, where, what, settings):
    if result.aborted or not result.success:
        raise FitError(f"{where}: the {what} fit did not converge within "
                       f"{settings.max_evaluations} evaluations ({result.message})")
    if not result.errorbars:
        raise FitError(f"{where}: the {what} fit gives no standard errors ({result.message})")
    for name, param in result.params.items():
        if any(np.isclose(param.value, bound, rtol=1e-6, atol=0)
               for bound in (param.min, param.max)):
            raise FitError(f"{where}: the {what} fit ends with {name} = {param.value:.6g} at its "
                           "bound, so it has no free minimum")


# VT AGAINST TEMPERATURE

def line(temperature, vt, slope, reference):
    return vt + slope * (temperature - reference)


def fit_line(temperatures, vts, settings, where):
    """Vt(T) = Vt(reference) + slope * (T - reference), residuals in mV."""
    temperatures = np.asarray(temperatures, dtype=float)
    vts = np.asarray(vts, dtype=float)
    if len(temperatures) < 3:
        raise FitError(f"{where}: a straight line through {len(temperatures)} temperatures has "
                       "no residual")
    if not np.all(np.isfinite(vts)):
        raise FitError(f"{where}: a Vt is NaN or infinite")
    import lmfit  # here, because its import alone takes about 1.5 s
    model = lmfit.Model(line, independent_vars=["temperature", "reference"])
    params = model.make_params(vt=float(np.mean(vts)), slope=0.0)
    result = model.fit(vts, params, temperature=temperatures, reference=settings.temperature,
                       max_nfev=settings.max_evaluations)
    converged(result, where, "Vt(T)", settings)

    residuals = (result.best_fit - vts) * 1000
    rms = float(np.sqrt(np.mean(residuals ** 2)))
    worst = int(np.argmax(np.abs(residuals)))
    if rms > settings.line_rms_mv or abs(residuals[worst]) > settings.line_worst_mv:
        raise FitError(f"{where}: the Vt(T) line misses by {rms:.3f} mV RMS and "
                       f"{residuals[worst]:+.3f} mV at {temperatures[worst]:g} C, where "
                       f"{settings.line_rms_mv:g} mV RMS and {settings.line_worst_mv:g} mV are "
                       "allowed")
    return {"reference_C": settings.temperature, "vt_V": parameter(result, "vt"),
            "slope_V_per_C": parameter(result, "slope"), "rms_mV": rms,
            "worst_mV": float(residuals[worst]), "worst_at_C": float(temperatures[worst]),
            "points": len(vts), "evaluations": int(result.nfev)}


# ALPHA-POWER LAW

def alpha_power(vgs, k, vt, alpha):
    return k * (vgs - vt) ** alpha


def fit_alpha_power(vgs, current, start, stop, settings, where):
    """Id = K * (Vgs - Vt)^alpha over start <= Vgs <= stop, unweighted."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    inside = (vgs >= start - 1e-9) & (vgs <= stop + 1e-9)
    points = int(np.count_nonzero(inside))
    if points < 4:
        raise FitError(f"{where}: {points} sweep points lie from {start:.4g} to {stop:g} V, too "
                       "few for the alpha-power fit")
    vgs, current = vgs[inside], current[inside]
    if not np.all(np.isfinite(current)):
        raise FitError(f"{where}: the curve holds a NaN or an infinity from {start:.4g} to "
                       f"{stop:g} V")
    if not np.all(current > 0):
        raise FitError(f"{where}: |Id| is zero from {start:.4g} to {stop:g} V, so the alpha-power "
                       "fit cannot converge")

    top = float(current.max())
    vt_start = vgs[0] - settings.margin
    alpha_start = 1.3
    import lmfit
    model = lmfit.Model(alpha_power, independent_vars=["vgs"])
    params = model.make_params(
        k=dict(value=current[-1] / (vgs[-1] - vt_start) ** alpha_start, min=0),
        vt=dict(value=vt_start, max=vgs[0] - VT_CLEARANCE),
        alpha=dict(value=alpha_start, min=ALPHA_LIMITS[0], max=ALPHA_LIMITS[1]))
    # The weights only scale residuals to the top current, so the fit stays unweighted
    result = model.fit(current, params, vgs=vgs, weights=np.full(points, 1 / top),
                       max_nfev=settings.max_evaluations)
    converged(result, where, "alpha-power", settings)

    residuals = (result.best_fit - current) / top * 100
    rms = float(np.sqrt(np.mean(residuals ** 2)))
    worst = int(np.argmax(np.abs(residuals)))
    if rms > settings.alpha_rms_percent or abs(residuals[worst]) > settings.alpha_worst_percent:
        raise FitError(f"{where}: the alpha-power fit misses by {rms:.3f} % RMS and "
                       f"{residuals[worst]:+.3f} % at Vgs = {vgs[worst]:g} V (percent of "
                       f"{top:.4g} A), where {settings.alpha_rms_percent:g} % RMS and "
                       f"{settings.alpha_worst_percent:g} % are allowed")

    k, vt, alpha = (float(result.params[name].value) for name in ("k", "vt", "alpha"))
    return {"vgs_from_V": float(vgs[0]), "vgs_to_V": float(vgs[-1]), "points": points,
            "K_A_per_V_alpha": parameter(result, "k"), "vt_V": parameter(result, "vt"),
            "alpha": parameter(result, "alpha"), "rms_percent": rms,
            "worst_percent": float(residuals[worst]), "worst_at_V": float(vgs[worst]),
            "evaluations": int(result.nfev),
            # a gate shift dVt changes the drive by about dVt times d ln Id / dVgs at the top
            "sensitivity_per_V": {
                "fit": alpha / (vgs[-1] - vt),
                "sweep": float(np.log(current[-1] / current[-2]) / (vgs[-1] - vgs[-2]))}}


# ALL CURVES

def fit_all(devices, rows, sweeps_dir, settings):
    """Vt(T) lines of every table series and alpha-power fits of every saturation curve."""
    series = {}
    for row in rows:
        curve = (row["device"], row["W_um"], row["L_um"], row["method"], row["Vds_V"])
        series.setdefault(curve, []).append((row["temperature_C"], row["Vt_V"]))
    lines = []
    for (device, width, length, method, vds), points in series.items():
        temps, vts = zip(*sorted(points))
        place = f"{device} W={width:g} um L={length:g} um, {method} at Vds {vds:g} V"
        lines.append({"device": device, "W_um": width, "L_um": length, "method": method,
                      "Vds_V": vds, **fit_line(temps, vts, settings, place)})

    thresholds = {(row["device"], row["W_um"], row["L_um"], row["Vds_V"]): row["Vt_V"]
                  for row in rows if row["method"] == "constant_current"
                  and row["temperature_C"] == settings.temperature}
    curves = []
    for device, sizes in devices.sizes.items():
        if not devices.alpha_fitted(device):
            continue
        for width, length in sizes:
            sweep = idvg(devices, sweeps_dir, device, width, length, settings.temperature)
            for vds, current in sweep.currents.items():
                if vds == linear_vds(devices, device):
                    continue
                place = curve_name(device, width, length, settings.temperature, vds)
                if (device, width, length, vds) not in thresholds:
                    raise FitError(f"{place}: the table holds no constant-current Vt")
                start = thresholds[(device, width, length, vds)] + settings.margin
                curves.append({"device": device, "W_um": width, "L_um": length,
                               "temperature_C": settings.temperature, "Vds_V": vds,
                               **fit_alpha_power(sweep.bias, current, start,
                                                 min(vds, devices.bias(device).vdd),
                                                 settings, place)})
    return {"settings": {"temperature_C": settings.temperature, "margin_V": settings.margin,
                         "max_evaluations": settings.max_evaluations,
                         "line_rms_mV": settings.line_rms_mv,
                         "line_worst_mV": settings.line_worst_mv,
                         "alpha_rms_percent": settings.alpha_rms_percent,
                         "alpha_worst_percent": settings.alpha_worst_percent,
                         "alpha_range": "constant-current Vt of the curve plus margin_V to "
                                        "Vgs = Vds, unweighted, residuals in percent of the "
                                        "largest current in the range"},
            "lines": lines, "alpha_power": curves}


def fit_key(devices, rows, sweeps_dir, settings):
    """Digest of everything a fit reads: the Vt table, the saturation sweeps, the settings
    and this module's own text."""
    digest = hashlib.sha256()
    digest.update(Path(__file__).read_bytes())
    digest.update(json.dumps(rows, sort_keys=True).encode())
    digest.update(json.dumps(asdict(settings), sort_keys=True).encode())
    for device, sizes in devices.sizes.items():
        for width, length in sizes:
            path = idvg_path(sweeps_dir, device, width, length, settings.temperature)
            digest.update(str(path).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def stored_fits(path, key):
    """The fits of an earlier run whose inputs are the same, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        fits = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    return fits if isinstance(fits, dict) and fits.get("inputs_sha256") == key else None


def write_fits(path, fits):
    text = json.dumps(fits, indent=1) + "\n"
    return write_if_changed(path, text)


def alpha_fit(fits, device, width, length, vds):
    for curve in fits["alpha_power"]:
        if (curve["device"], curve["W_um"], curve["L_um"], curve["Vds_V"]) == (device, width,
                                                                               length, vds):
            return curve
    temp = fits["settings"]["temperature_C"]
    raise FitError(f"no alpha-power fit of {curve_name(device, width, length, temp, vds)}")


def fit_of(fits, device, width, length):
    """(alpha, Vt) of a device's alpha-power fit at the supply of the first-order figures."""
    for curve in fits["alpha_power"]:
        if (curve["device"], curve["W_um"], curve["L_um"], curve["Vds_V"]) == (
                device, width, length, FIRST_ORDER_VDS):
            return curve["alpha"]["value"], curve["vt_V"]["value"]
    raise FitError(f"fits.json has no alpha-power fit of {device} {width}/{length} at "
                   f"{FIRST_ORDER_VDS} V")
