import json
import math

DCC_CODES = 128
TAIL_CODES = 64
DCC_RESET_CODE = 64
TAIL_RESET_CODE = 32


def field(section, key, where):
    if not isinstance(section, dict):
        raise TypeError(f"params {where or 'record'} must be a dict, not {type(section).__name__}")
    if key not in section:
        raise KeyError(f"params lack {where + '.' if where else ''}{key}")
    return section[key]


def number(section, key, where, at_least=None, above=None):
    value = field(section, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"params {where}.{key} must be a finite number, not {value!r}")
    if at_least is not None and value < at_least:
        raise ValueError(f"params {where}.{key} must be at least {at_least}, not {value}")
    if above is not None and value <= above:
        raise ValueError(f"params {where}.{key} must be above {above}, not {value}")
    return float(value)


def curve(section, key, where, length):
    values = field(section, key, where)
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ValueError(f"params {where}.{key} must hold {length} values")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"params {where}.{key} holds {value!r}, not a finite number")
    return [float(value) for value in values]


class Lag:
    """First-order lag: the level moves toward its target with time constant tau_ns."""

    def __init__(self, tau_ns, level, time_ns=0.0):
        if tau_ns < 0:
            raise ValueError(f"time constant must be non-negative, not {tau_ns}")
        self.tau_ns = tau_ns
        self.level = level
        self.target = level
        self.time_ns = time_ns

    def at(self, time_ns):
        if time_ns < self.time_ns:
            raise ValueError(f"time runs backwards: {time_ns} ns after {self.time_ns} ns")
        if self.tau_ns == 0:
            return self.target
        decay = math.exp(-(time_ns - self.time_ns) / self.tau_ns)
        return self.target + (self.level - self.target) * decay

    def drive(self, time_ns, target):
        self.level = self.at(time_ns)
        self.time_ns = time_ns
        self.target = target


class DutyPlant:
    """Corrector curve and chopped RC duty detector.

    The chop switches sit between the RC averages and the comparator, as in the duty_det cell, so
    a chop change inverts the compared level at once. The ripple at the strobe phase belongs to
    the averaged clock and is inverted with it, so chopping leaves it in the trained duty, while
    the comparator's offset is not inverted and cancels.
    """

    def __init__(self, params, code=DCC_RESET_CODE, chop=0, time_ns=0.0):
        duty = field(params, "duty", "")
        self.input_duty = number(duty, "input_duty", "duty", above=0)
        if self.input_duty >= 1:
            raise ValueError(f"params duty.input_duty must lie between 0 and 1, not {self.input_duty}")
        self.error_ps = curve(duty, "error_ps", "duty", DCC_CODES)
        self.narrowest_phase_ps = number(duty, "narrowest_phase_ps", "duty", at_least=0)

        detector = field(duty, "detector", "duty")
        self.gain_mv_per_ps = number(detector, "gain_mv_per_ps", "duty.detector", above=0)
        self.offset_mv = number(detector, "offset_mv", "duty.detector")
        self.tau_ns = number(detector, "tau_ns", "duty.detector", at_least=0)
        self.latency_ns = number(detector, "latency_ns", "duty.detector", at_least=0)
        self.ripple_mv = number(detector, "ripple_mv", "duty.detector")

        self.code = self.check_code(code)
        self.chop = self.check_chop(chop)
        self.average = Lag(self.tau_ns, self.gain_mv_per_ps * self.error_ps[self.code], time_ns)

    @staticmethod
    def check_code(code):
        if not isinstance(code, int) or not 0 <= code < DCC_CODES:
            raise ValueError(f"dcc_code must be an integer 0 to {DCC_CODES - 1}, not {code!r}")
        return code

    @staticmethod
    def check_chop(chop):
        if chop not in (0, 1):
            raise ValueError(f"det_chop must be 0 or 1, not {chop!r}")
        return int(chop)

    def error(self, code):
        return self.error_ps[self.check_code(code)]

    def set_code(self, time_ns, code):
        self.code = self.check_code(code)
        self.average.drive(time_ns, self.gain_mv_per_ps * self.error_ps[self.code])

    def set_chop(self, time_ns, chop):
        self.chop = self.check_chop(chop)

    def compared_mv(self, time_ns):
        seen = self.average.at(time_ns) + self.ripple_mv
        return (-seen if self.chop else seen) + self.offset_mv

    def strobe(self, time_ns):
        """Decision at a rising strobe edge: (time at which det_out shows it in ns, det_out)."""
        return time_ns + self.latency_ns, int(self.compared_mv(time_ns) > 0)


class SwingPlant:
    """Replica level behind the ibias node's lag and the chopped swing comparator."""

    def __init__(self, params, code=TAIL_RESET_CODE, time_ns=0.0):
        swing = field(params, "swing", "")
        self.swing_mv = curve(swing, "swing_mv", "swing", TAIL_CODES)
        self.current_ma = curve(swing, "current_ma", "swing", TAIL_CODES)
        self.target_mv = number(swing, "target_mv", "swing")
        self.aim_current_ma = number(swing, "aim_current_ma", "swing", at_least=0)
        self.tau_ns = number(swing, "tau_ns", "swing", at_least=0)

        comparator = field(swing, "comparator", "swing")
        self.offset_mv = number(comparator, "offset_mv", "swing.comparator")
        self.latency_ns = number(comparator, "latency_ns", "swing.comparator", at_least=0)

        self.code = self.check_code(code)
        self.chop = 0
        self.level = Lag(self.tau_ns, self.swing_mv[self.code], time_ns)

    @staticmethod
    def check_code(code):
        if not isinstance(code, int) or not 0 <= code < TAIL_CODES:
            raise ValueError(f"tail_code must be an integer 0 to {TAIL_CODES - 1}, not {code!r}")
        return code

    def set_code(self, time_ns, code):
        self.code = self.check_code(code)
        self.level.drive(time_ns, self.swing_mv[self.code])

    def set_chop(self, time_ns, chop):
        if chop not in (0, 1):
            raise ValueError(f"swing_chop must be 0 or 1, not {chop!r}")
        self.chop = int(chop)

    def compared_mv(self, time_ns):
        difference = self.level.at(time_ns) - self.target_mv
        return (-difference if self.chop else difference) + self.offset_mv

    def strobe(self, time_ns):
        """Decision at a rising strobe edge: (time at which swing_cmp shows it in ns, swing_cmp)."""
        return time_ns + self.latency_ns, int(self.compared_mv(time_ns) > 0)

    def target_code(self):
        """Fractional code at which the curve crosses the target, by linear interpolation."""
        levels = self.swing_mv
        if not levels[0] <= self.target_mv <= levels[-1]:
            raise ValueError(f"target {self.target_mv} mV lies outside the curve, {levels[0]} to {levels[-1]} mV")
        for code in range(TAIL_CODES - 1):
            low, high = levels[code], levels[code + 1]
            if low <= self.target_mv <= high and high > low:
                return code + (self.target_mv - low) / (high - low)
        raise ValueError("swing curve does not rise through the target")


class Divider:
    """div2 as two latches: the master is open while ck is low, the slave while it is high."""

    def __init__(self):
        self.master = 0
        self.slave = 0

    def update(self, ck, rst_n):
        if not rst_n:
            self.master = 0
            self.slave = 0
        elif ck:
            self.slave = self.master
        else:
            self.master = 1 - self.slave
        return self.slave


class DividerChain:
    """rst_sync's two flops on clk8g and the two dividers that make clk4g_i, clk4g_q and clk2g.

    The chip's rst_n clears the synchroniser at once, and div_rst_n holds both dividers, so
    clk2g stays low while rst_n is low.
    """

    def __init__(self):
        self.sync = [0, 0]
        self.clk8g = 0
        self.first = Divider()
        self.second = Divider()

    @property
    def div_rst_n(self):
        return self.sync[1]

    @property
    def clk4g_i(self):
        return self.first.slave

    @property
    def clk4g_q(self):
        return self.first.master

    @property
    def clk2g(self):
        return self.second.slave

    def edge(self, clk8g, rst_n):
        """Apply one clk8g level with the chip's rst_n and return clk2g."""
        rising = clk8g and not self.clk8g
        self.clk8g = clk8g
        if not rst_n:
            self.sync = [0, 0]
        elif rising:
            self.sync = [1, self.sync[0]]

        clk4g_i = self.first.update(clk8g, self.div_rst_n)
        return self.second.update(clk4g_i, self.div_rst_n)


def read_plant_file(path):
    """A corner's block figures: its source, and the duty section for each input duty measured."""
    with open(path) as handle:
        record = json.load(handle)
    for key in ("source", "corner", "duty", "swing"):
        field(record, key, str(path))
    if not isinstance(record["duty"], dict) or not record["duty"]:
        raise ValueError(f"{path} holds no duty section")
    for input_duty in record["duty"]:
        check(plant_params(record, float(input_duty)))
    return record


def plant_params(record, input_duty):
    """The params dict of the record's corner at one of its input duties."""
    for key, duty in field(record, "duty", "record").items():
        if abs(float(key) - input_duty) < 1e-9:
            return {"corner": field(record, "corner", "record"), "duty": duty, "swing": field(record, "swing", "record")}
    raise KeyError(f"no duty section for input duty {input_duty} (has {', '.join(record['duty'])})")


def check(params):
    """Raise on a missing or garbled key; both plants read every figure that they use."""
    field(params, "corner", "")
    DutyPlant(params)
    SwingPlant(params)
    return params
