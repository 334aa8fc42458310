"""Model bench"""

import concurrent.futures
import json
import os
import sys
import time

from benches.blocks import blocks
from benches.loop import loop
from benches.loop.loop import Corner, LoopError
from benches.measure import MeasureError

FIGURES = ["jitter_int_ps", "jitter_frac_ps", "jitter_frac_time_ps", "folded_ps", "rho_e", "cold_lock_us",
           "cold_lock_int_us", "relock_us", "relock_int_us", "spur_dbc", "edge_case_failures"]

# Each worker runs its decks one after another, so this is also the most ngspice runs at once,
# and the model's lock runs take no more worker processes. Set MODEL_BENCH_WORKERS to run
# fewer on a shared machine.
WORKERS = int(os.environ.get("MODEL_BENCH_WORKERS", "4"))


def progress(text):
    loop.report("model", text)


class Measurements:
    """Block measurements in worker threads, each running its own decks in turn."""

    def __init__(self, corner, pool):
        self.corner = corner
        self.pool = pool
        self.futures = []

    def start(self, function, *args):
        future = self.pool.submit(function, self.corner, *args)
        self.futures.append(future)
        return future

    def result(self, future):
        """Result of one measurement, or the failure of any measurement that has failed."""
        while True:
            for other in self.futures:
                if other.done() and not other.cancelled() and other.exception() is not None:
                    self.fail()
                    raise other.exception()
            if future.done():
                return future.result()
            waiting = [other for other in self.futures if not other.done()]
            concurrent.futures.wait(waiting, return_when=concurrent.futures.FIRST_COMPLETED)

    def fail(self):
        for other in self.futures:
            other.cancel()
        self.corner.stop()


def detector_figures(corner):
    offset, slope, integration = blocks.detector_offset(corner)
    return offset, blocks.detector_noise(corner, slope, integration)


def measure_blocks(corner):
    """Every block figure that the model needs, measured at this corner."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        measurements = Measurements(corner, pool)
        try:
            # Start the DCO first, because its decks are the longest chain
            tables = measurements.start(blocks.dco_tables)
            delay = measurements.start(blocks.divider_delay)
            release = measurements.start(blocks.release_error, blocks.F_FRACTIONAL)
            detector = measurements.start(detector_figures)
            reference_jitter = measurements.start(blocks.reference_jitter)

            # Run the DCO decks that need the noise point
            tables = measurements.result(tables)
            point = tables["noise_point"]
            frequency = tables["measured"][point]
            progress(f"DCO tables done, {corner.cpu_seconds:.0f} s of CPU so far")
            sense = (tables["frequency_gain"], tables["sense_noise"])
            noise = measurements.start(blocks.ring_noise, point, frequency, sense)
            settling = measurements.start(blocks.dac_settling, point, frequency)

            # Collect the figures
            release = measurements.result(release)
            progress(f"divider release error {release:.2f} DCO cycles")
            delay = measurements.result(delay)
            offset, detector_noise = measurements.result(detector)
            reference_jitter = measurements.result(reference_jitter)
            tau_up, tau_down = measurements.result(settling)
            noise = measurements.result(noise)
            progress("DCO noise (estimate): " + ", ".join(f"{key} {value:.4g}" for key, value in noise.items()))
            progress(f"DCO done, {corner.cpu_seconds:.0f} s of CPU so far")
        except BaseException:
            measurements.fail()
            raise

    trim, band, code = point
    deck = "model bench (extracted DCO cells, schematic rest)"
    return {
        "corner": corner.name, "vdd": corner.vdd, "vcc": corner.vcc, "temp": corner_temperature(),
        "f_ref_hz": blocks.F_REF,
        "codes": tables["codes"],
        "same_code": tables["same_code"],
        "dac_tau_up_s": tau_up, "dac_tau_down_s": tau_down,
        "divider_delay_s": delay, "release_error_cycles": release,
        "detector_offset_s": offset, "detector_noise_s": detector_noise,
        "ref_jitter_s": reference_jitter,
        "noise": noise,
        "sources": {
            "codes": f"{deck}, dco_table and dco_target decks on benches/dco_fixture.inc: the frequency of "
                     "every search code 4*trim + band, split as the logic splits it, from its operating-point "
                     "DCO supply current (one dc sweep through every code) through a monotonic map of "
                     f"{len(tables['measured'])} transient points, each run at 50 steps of its own cycle from a "
                     "rough transient, the points near 3.0 and 3.013 GHz as measured",
            "same_code": "rows of search code, trim, its own split's trim, relative supply current difference, "
                         "frequency difference in Hz through the map and that difference in code steps, "
                         "from the same dc sweep",
            "dac_tau": f"{deck}, dac_step deck: fine code stepped by {blocks.PROPORTIONAL_STEP} LSB up and back "
                       f"at band {band} through the fixture's 1 kohm drivers with 30 ps edges, lag of each step: "
                       "phase lost against an instant step over the frequency change, negative after an overshoot",
            "divider_delay": f"{deck}, divider deck of the loop bench: ratio 24 with ckv stepped from 2.5 "
                             "to 3.3 GHz in one transient on a settled bias",
            "release_error": f"{deck}, release deck: ratio 24 at {blocks.F_FRACTIONAL / 1e9:.4f} GHz, run_in "
                             "loaded at a ref_clk edge",
            "detector_offset": f"{deck}, detector deck: bisection of the div_out edge after an early and "
                               "after a late decision, mean of the two switching points",
            "detector_noise": f"{deck}, comparator_noise deck: estimate from .noise of the StrongARM input "
                              "pair at the start of evaluation over the measured integration time, "
                              "divided by the div_win slope",
            "ref_jitter": f"{deck}, reference_noise deck: estimate from .noise of the input buffer at its "
                          "trip point divided by the ref_clk slew",
            "noise": f"{deck}, isf and bias_noise decks at trim {trim}, band {band}, fine {code}: estimate from "
                     f"{blocks.KICKS} charge kicks into a stage 1 collector and .noise of the collector "
                     f"current at {blocks.BIAS_POINTS} frozen bias points; current path from .noise of "
                     "the sense mirror node times the measured frequency gain (dco_target deck)",
        },
    }


def timed_progress():
    """Progress of the model with the Python CPU of each step since the line before it."""
    last = [time.process_time()]

    def say(text):
        now = time.process_time()
        progress(f"{text} ({now - last[0]:.1f} s)")
        last[0] = now

    return say


def corner_temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


def main():
    start = time.process_time()
    wall = time.time()
    try:
        corner = Corner()
        progress(f"corner {corner.name}, vdd {corner.vdd} V, vcc {corner.vcc} V")
        params = measure_blocks(corner)
    except (LoopError, MeasureError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    path = corner.folder / "params.json"
    path.write_text(json.dumps(params, indent=2) + "\n")
    progress(f"wrote {path}")
    progress(f"{corner.cpu_seconds:.0f} s of simulation CPU, "
             f"{time.process_time() - start:.0f} s in Python, {time.time() - wall:.0f} s elapsed")

    # Run the model on the measured parameters
    try:
        from model import run
    except ImportError as error:
        print(f"model: FAILED: the loop model cannot be imported ({error}), so no figure exists", file=sys.stderr)
        return 1
    try:
        figures = run.figures(params, timed_progress(), workers=max(1, min(WORKERS, run.LOCK_WORKERS)))
    except ValueError as error:
        print(f"model: FAILED: the model rejected the measured parameters: {error}", file=sys.stderr)
        return 1
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        print(f"model: FAILED: the model gave no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    progress(f"{corner.cpu_seconds:.0f} s of simulation CPU, {time.process_time() - start:.0f} s in Python")
    return 0


if __name__ == "__main__":
    sys.exit(main())
