# Power tables of a Liberty library

import math
from bisect import bisect_right

from goagelib.char import kitdata
from goagelib.liberty import find, get, unquote

_SLEW_AXES = ("input_transition_time", "input_net_transition", "related_pin_transition",
              "constrained_pin_transition")
_LOAD_AXES = ("total_output_net_capacitance",)

# points closer to an axis end than this share of its span lie on it
_SAME_POINT = 1e-9


class KitPowerError(ValueError):
    """A library, table or expression that the check can't read."""


def words(value):
    """Text of an attribute value with its quotes and runs of white space taken out."""
    return " ".join(unquote(str(value)).split()) if value is not None else ""


# Units

def units(library, source):
    """Nanoseconds, picofarads and picojoules per unit of a library."""
    try:
        time = kitdata._unit_scale(words(get(library, "time_unit", "")), "time_unit") / 1e-9
        voltage = kitdata._unit_scale(words(get(library, "voltage_unit", "")), "voltage_unit")
    except kitdata.KitDataError as error:
        raise KitPowerError(f"{source}: {error}") from None
    load = get(library, "capacitive_load_unit", None)
    if not isinstance(load, list) or len(load) != 2 or words(load[1]).lower() not in kitdata.SCALE:
        raise KitPowerError(f"{source}: capacitive_load_unit {load!r} can't be read")
    try:
        capacitance = float(words(load[0])) * kitdata.SCALE[words(load[1]).lower()] / 1e-12
    except ValueError:
        raise KitPowerError(f"{source}: capacitive_load_unit {load!r} can't be read") from None

    # give energy in the capacitance unit times the voltage unit squared
    return {"time": time, "capacitance": capacitance, "energy": capacitance * voltage * voltage}


# Table reading

def numbers(values, what):
    """Floats of an index or values attribute, across its quoted rows."""
    if isinstance(values, str):
        values = [values]
    found = []
    for text in values:
        for field in unquote(str(text)).split(","):
            if not field.strip():
                continue
            try:
                number = float(field)
            except ValueError:
                raise KitPowerError(f"{what} holds '{field.strip()}', which is not a number") from None
            if not math.isfinite(number):
                raise KitPowerError(f"{what} holds '{field.strip()}'")
            found.append(number)
    return found


def table_indexes(library, table):
    """Template of a table, None for a scalar, and each index that the table or else its template gives.

    The indexes are (number, values) pairs, values as the library writes them.
    """
    name = words(table.name) if table.name is not None else "scalar"
    template = None
    if name != "scalar":
        template = find(library, "power_lut_template", name) or find(library, "lu_table_template", name)
        if template is None:
            raise KitPowerError(f"template '{name}' is not in the library")
    indexes = []
    for number in (1, 2, 3):
        values = get(table, f"index_{number}", None)
        if values is None and template is not None:
            values = get(template, f"index_{number}", None)
        if values is not None:
            indexes.append((number, values))
    return template, indexes


def read_table(library, table, scales):
    """Slews in ns, loads in pF and rows of energies in pJ of one power table.

    rows[slew][load] holds the values; an axis the table lacks is an empty
    list, and the rows then hold one entry along it.
    """
    template, indexes = table_indexes(library, table)

    # place each index on the slew or load axis
    axes = {}
    for number, values in indexes:
        variable = words(get(template, f"variable_{number}", "")) if template is not None else ""
        if variable in _SLEW_AXES:
            axis, scale = "slews", scales["time"]
        elif variable in _LOAD_AXES:
            axis, scale = "loads", scales["capacitance"]
        else:
            raise KitPowerError(f"index_{number} has the variable '{variable}', neither a slew nor a load")
        if axis in axes:
            raise KitPowerError(f"the template gives two {axis[:-1]} axes")
        points = [value * scale for value in numbers(values, f"index_{number}")]
        if not points or any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise KitPowerError(f"index_{number} does not rise strictly")
        axes[axis] = (number, points)

    # split the values into rows by slew
    values = get(table, "values", None)
    if values is None:
        raise KitPowerError("the table has no values")
    flat = [value * scales["energy"] for value in numbers(values, "values")]
    slews = axes.get("slews", (0, []))[1]
    loads = axes.get("loads", (0, []))[1]
    size = max(len(slews), 1) * max(len(loads), 1)
    if len(flat) != size:
        raise KitPowerError(f"the table holds {len(flat)} values for {size} index points")
    columns = len(loads) or 1
    if "loads" in axes and "slews" in axes and axes["loads"][0] < axes["slews"][0]:
        rows = [[flat[load * len(slews) + slew] for load in range(columns)] for slew in range(len(slews))]
    else:
        rows = [flat[start:start + columns] for start in range(0, len(flat), columns)]
    return {"slews": slews, "loads": loads, "rows": rows}


# Interpolation and fit

def _weights(points, value):
    """Positions and weights of value on an axis, or None outside it."""
    if not points:
        return [(0, 1.0)]
    if value is None:
        return None
    tolerance = _SAME_POINT * max(points[-1] - points[0], abs(points[-1]))
    if value < points[0] - tolerance or value > points[-1] + tolerance:
        return None
    if len(points) == 1:
        return [(0, 1.0)]
    position = min(max(bisect_right(points, value) - 1, 0), len(points) - 2)
    share = (value - points[position]) / (points[position + 1] - points[position])
    share = min(max(share, 0.0), 1.0)
    return [(position, 1.0 - share), (position + 1, share)]


def interpolate(table, slew, load):
    """Bilinear value of a table at a slew and load, or None outside its index.

    A table is constant along an axis it lacks, so that axis is ignored.
    """
    rows = _weights(table["slews"], slew)
    columns = _weights(table["loads"], load)
    if rows is None or columns is None:
        return None
    return sum(row_weight * column_weight * table["rows"][row][column]
               for row, row_weight in rows for column, column_weight in columns)


def fit_slope(table):
    """Common load slope of a table in pJ/pF, with one intercept per slew row.

    A table without two loads is constant in load, so its slope is zero.
    """
    loads = table["loads"]
    if len(loads) < 2:
        return 0.0
    mean_load = sum(loads) / len(loads)
    spread = sum((load - mean_load) ** 2 for load in loads) * len(table["rows"])
    covariance = 0.0
    for row in table["rows"]:
        mean_value = sum(row) / len(row)
        covariance += sum((load - mean_load) * (value - mean_value) for load, value in zip(loads, row))
    return covariance / spread
