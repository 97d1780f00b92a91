import math

# Sheet resistance in milliohm per square and cut resistance in milliohm, from the resist and
# contact lines of the kit's Magic tech file (sky130A.tech)
SHEET_MOHM = {"met1": 125, "met2": 125, "met3": 47, "met4": 47, "met5": 29}
CUT_MOHM = {"mcon": 9300, "via1": 4500, "via2": 3410, "via3": 3410}

# DC current-density rule: DCCURRENTDENSITY AVERAGE in the kit's technology LEF
# (sky130_fd_sc_hd__nom.tlef), Iavg_max at Tj = 90 C. Metals in mA per um of width, cuts in mA each.
DC_LIMIT_MA = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17,
               "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")


def strap_mohm(layer, length, width, count=1):
    """Resistance of count equal straps in parallel, each length by width um, in milliohm."""
    if layer not in SHEET_MOHM:
        raise ValueError(f"no sheet resistance for {layer!r}")
    _positive("length", length)
    _positive("width", width)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a whole number of straps, not {count!r}")
    return SHEET_MOHM[layer] * length / width / count


def cuts_mohm(layer, count):
    """Resistance of count cuts in parallel, in milliohm."""
    if layer not in CUT_MOHM:
        raise ValueError(f"no cut resistance for {layer!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a whole number of cuts, not {count!r}")
    return CUT_MOHM[layer] / count


def limit_ma(layer, amount):
    """Current that the kit's rule allows through amount um of width, or amount cuts."""
    if layer not in DC_LIMIT_MA:
        raise ValueError(f"no current-density figure for {layer!r}")
    _positive("amount", amount)
    return DC_LIMIT_MA[layer] * amount
