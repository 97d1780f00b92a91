"""The adjustable-dropout search, replayed from the blocks' own figures."""
from dataclasses import dataclass, field

import numpy as np

# SEARCH BENCH CONDITIONS
VREF = 1.2
SOURCE_RESISTANCE = 2.0
RIPPLE_AMPLITUDE = 0.04
RIPPLE_FREQUENCY = 20e3
LOAD = 20e-3
IDLE = 0.1e-3
LOAD_EDGE = 1e-6
OUTPUT_CAPACITOR = 10e-6
CLOCK_PERIOD = 1 / 32768
CLOCK_DELAY = 10e-6
RELEASE = 250e-6
CODE_DELAY = 0.12e-6    # d_cosim and bridge delay from a clock edge to the code lines

# CONTROL LOGIC
TOP_CODE = 21
LOAD_REQUEST_EDGE = 18  # eight clocks after the reset synchroniser and bias flag
FIRST_DECISION_EDGE = 23
STEP_CLOCKS = 5
# DROP_HI is taken on a falling edge and again on the next rising edge, and each
# decision ORs the last two such samples.
SAMPLE_LAGS = (2.5, 1.5)

# DROP TARGET
# the comparator's threshold for each DSEL setting
THRESHOLDS = {0: 0.25, 1: 0.20, 2: 0.30, 3: 0.35}

TIME_STEP = 0.25e-6
SWEEP = np.round(np.arange(3.0, 5.0 + 1e-9, 0.005), 3)


@dataclass
class Regulator:
    """Final-state figures of the regulator at 20 mA.

    input_error is FB less VREF at error_codes, each with the pin 300 mV over its tap. error_slope is how FB moves with the pin, for the line regulation.
    """
    error_codes: list
    input_error: list
    error_slope: float
    dropout_resistance: float
    quiescent: float
    pin_ripple: float = 1.0
    output_ripple: float = 0.0
    output_phase: float = 0.0


@dataclass
class Comparator:
    threshold_rise: float
    threshold_fall: float
    tau_pin: float
    tau_output: float

    @property
    def threshold(self):
        return (self.threshold_rise + self.threshold_fall) / 2


@dataclass
class Design:
    ratios: np.ndarray            # FB over VOUT for codes 0 to 21
    comparator: Comparator
    regulator: Regulator
    notes: list = field(default_factory=list)

    def regulated_output(self, code, pin=None):
        """VOUT in regulation: (VREF + error) / ratio, the error moving with the pin."""
        code = np.asarray(code)
        error = np.interp(code, self.regulator.error_codes, self.regulator.input_error)
        if pin is not None:
            error = error + self.regulator.error_slope * (pin - self.reference_pin(code))
        return (VREF + error) / self.ratios[code]

    def reference_pin(self, code):
        """The pin at which the amplifier's error is taken, 300 mV over the tap."""
        return VREF / self.ratios[np.asarray(code)] + 0.3

    def pin(self, battery, current):
        return battery - SOURCE_RESISTANCE * (current + self.regulator.quiescent)

    def output(self, code, pin, current):
        """VOUT, in regulation or in dropout, whichever is lower."""
        return np.minimum(self.regulated_output(code, pin), pin - self.regulator.dropout_resistance * current)

    def final_drop(self, code, battery):
        pin = self.pin(battery, LOAD)
        return pin - self.output(code, pin, LOAD)


def edge_time(edge):
    return CLOCK_DELAY + edge * CLOCK_PERIOD


def search(design, batteries, trace=None):
    """Replays the search at each battery and returns the final codes.

    Time runs in steps of TIME_STEP from reset release. The pin and the output are built
    from the regulator's figures, with the output slewing down at LOAD / OUTPUT_CAPACITOR
    after each step while the pass device is off and the pin rises by the source drop it
    no longer carries. Each side of the comparator sees its own first-order filter, and
    DROP_HI follows the filtered drop through the rising and falling thresholds.
    A list given as trace collects time, pin, output, filtered drop, DROP_HI and code of
    the first battery at every step.
    """
    battery = np.asarray(batteries, dtype=float)
    comparator = design.comparator
    regulator = design.regulator
    omega = 2 * np.pi * RIPPLE_FREQUENCY
    pin_ripple = RIPPLE_AMPLITUDE * regulator.pin_ripple
    output_ripple = pin_ripple * regulator.output_ripple

    code = np.full(battery.shape, TOP_CODE)
    done = np.zeros(battery.shape, dtype=bool)
    samples = np.zeros((len(SAMPLE_LAGS),) + battery.shape, dtype=bool)

    current = IDLE
    pin = design.pin(battery, current)
    output = design.output(code, pin, current)
    pin_filtered = pin.copy()
    output_filtered = output.copy()
    flag = (pin - output) > comparator.threshold_rise

    decisions = [FIRST_DECISION_EDGE + STEP_CLOCKS * step for step in range(TOP_CODE)]
    events = []
    for edge in decisions:
        for index, lag in enumerate(SAMPLE_LAGS):
            events.append((edge_time(edge - lag), "sample", index))
        events.append((edge_time(edge) + CODE_DELAY, "decide", 0))
    events.sort()

    load_request = edge_time(LOAD_REQUEST_EDGE) + CODE_DELAY
    pin_gain = 1 - np.exp(-TIME_STEP / comparator.tau_pin)
    output_gain = 1 - np.exp(-TIME_STEP / comparator.tau_output)
    time = RELEASE
    for event_time, kind, index in events:
        while time < event_time - TIME_STEP / 2:
            time += TIME_STEP
            if time > load_request:
                current = LOAD - (LOAD - IDLE) * np.exp(-(time - load_request) / LOAD_EDGE)
            ripple = -np.sin(omega * time)
            pin_steady = design.pin(battery, current)
            target = design.output(code, pin_steady, current)
            slewing = output > target + 1e-6
            output = np.where(slewing, np.maximum(target, output - current / OUTPUT_CAPACITOR * TIME_STEP), target)
            pass_current = np.where(slewing, 0.0, current)
            pin_now = design.pin(battery, pass_current) + pin_ripple * ripple
            in_dropout = design.regulated_output(code, pin_steady) > pin_steady - regulator.dropout_resistance * current
            output_now = np.where(in_dropout & ~slewing, pin_now - regulator.dropout_resistance * current,
                                  output + output_ripple * -np.sin(omega * time + regulator.output_phase))
            pin_filtered += (pin_now - pin_filtered) * pin_gain
            output_filtered += (output_now - output_filtered) * output_gain
            seen = pin_filtered - output_filtered
            flag = np.where(seen > comparator.threshold_rise, True,
                            np.where(seen < comparator.threshold_fall, False, flag))
            if trace is not None:
                trace.append((time, pin_now.flat[0], output_now.flat[0], seen.flat[0], flag.flat[0], code.flat[0]))
        if kind == "sample":
            samples[index] = flag
            continue
        stop = samples.any(axis=0) & ~done
        step = ~done & ~stop
        finish = ~done & (stop | (code == 1))
        code = np.where(step, code - 1, code)
        done = done | finish
        if done.all():
            break
    return code


def extremes(batteries, drops):
    """The least and the greatest final drop, each with the battery that gives it."""
    drops = np.asarray(drops, dtype=float)
    if drops.size == 0 or drops.shape != np.shape(batteries) or not np.all(np.isfinite(drops)):
        raise ValueError("no usable final drops")
    least, greatest = np.argmin(drops), np.argmax(drops)
    return drops[least], batteries[least], drops[greatest], batteries[greatest]


def code_due_at(pin, threshold=THRESHOLDS[0]):
    """The code that the search bench calls due: the highest whose nominal tap leaves
    more than the threshold under the settled pin."""
    return np.clip(np.ceil(np.round((np.asarray(pin) - 2.6 - threshold) / 0.1, 9)) - 1, 0, 21).astype(int)


def due_code(design, battery, threshold=THRESHOLDS[0]):
    return code_due_at(design.pin(battery, LOAD), threshold)
