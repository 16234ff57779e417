"""Cases of the logic bench: qs_logic on Icarus around the plant, each with its own check."""

import hashlib
import importlib.util
import json
import os
from pathlib import Path

import cocotb
import numpy as np

from closedloop import (ACQUIRE, COUNTS, FAILED, FREQ, SEARCH, SETTLE, SETTLING, STATUS, TRIM,
                        TRIM_TARGET, ClosedLoop, entries, freq_word, slips, start_writes, summary,
                        word_for)
from model.blocks import BANDS, Blocks
from model.lockcheck import FREQUENCY_PPM, TAIL_S, LockError, fractional_lock
from model.loop import Plant
from model.mash import k_sequence

LOCK_LIMIT_S = 10e-6
LOCK_TAIL_S = 2.5e-6
LIMIT_S = 30e-6
TARGET_BANDWIDTH_HZ = 4.2e6
BANDWIDTH_TOLERANCE = 0.15
OFFSET_TOLERANCE = 0.05
PHASE_LIMIT_S = 5e-12
HOP_LIMIT_HZ = 250e6
LOSS_CYCLES = 2000
FIRST_WAIT = 48
# the ring's drift at a fixed code over -40 to 125 C and 0.665 to 0.735 V (make vco-drift, tt
# models, schematic, on the revision with the band bank's pull-ups)
DRIFT_DEFAULT = (-0.0296, 0.0309)
DRIFT_RAMP_CYCLES = 500
SLOWDOWN = 0.99
# How slow the ring is made, against the target, where the loop closes: the first that makes
# the first acquisition slip four cycles or more (the loss-of-lock threshold is two). On the
# plant files of the revision with the band bank's pull-ups, 10 % slow slipped three.
SLOW_STARTS = (0.90, 0.88, 0.86, 0.84, 0.82, 0.80)
S3_SLIPS = 4
# mode 1's committed sequence from reset, and the most edges the word may take to reach k
MODE1_RECORD = Path(__file__).resolve().parents[1] / "tests" / "cases" / "mash" / "mode1_record.json"
WORD_EDGES = 16
SWITCH_CYCLES = 250


# plant and record

def plant_file(corner):
    path = os.environ.get(f"QS_PLANT_{corner.upper()}")
    if not path or not Path(path).is_file():
        raise FileNotFoundError(f"no plant file at {corner} ({path})")
    return Path(path)


def load(corner="tt"):
    return Blocks.load(plant_file(corner))


class Verdict:
    """Checks and figures of one case, written where the bench reads them."""

    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.problems = []

    def figure(self, key, value):
        self.figures[key] = value

    def check(self, ok, message):
        if not ok:
            self.problems.append(message)
        return ok

    def finish(self):
        folder = Path(os.environ.get("QS_CASE_FOLDER", "."))
        record = {"case": self.name, "passed": not self.problems,
                  "reason": "; ".join(self.problems), "figures": self.figures}
        (folder / "case.json").write_text(json.dumps(record, indent=1))
        assert not self.problems, "; ".join(self.problems)


def us(seconds):
    return None if seconds is None else round(seconds * 1e6, 4)


def mhz(hertz):
    return None if hertz is None else round(hertz / 1e6, 4)


# runs

def stop_rule(until, after_lock_s, at_least_s):
    """Action that stops the run at lock (after a tail), cal_error, a state, or never."""
    def check(loop):
        word = loop.word
        if word is None:
            return
        if word.cal_error:
            loop.stop(0.0)
        elif until == "lock" and word.lock:
            loop.stop(max(after_lock_s, at_least_s - loop.ref_time))
        elif until == "switch" and word.state == ACQUIRE:
            loop.stop(0.0)
        elif until == "trim" and word.state == TRIM:
            loop.stop(8 * loop.tref)
        elif until == "close" and word.state == SETTLING:
            loop.stop(8 * loop.tref)
    return check


class Run:
    """One cold start and what came of it."""

    def __init__(self, loop, result, blocks):
        self.loop = loop
        self.result = result
        self.blocks = blocks
        self.trace = loop.plant.trace
        self.status = loop.status

    def locked_ever(self):
        return any(word.lock for word in self.status)

    def state_entries(self, state):
        return [word.time_s for word in entries(self.status, state)]


async def cold_start(dut, blocks, freq_hz, fractional=False, *, until="lock",
                     after_lock_s=LOCK_TAIL_S, at_least_s=LOCK_LIMIT_S + LOCK_TAIL_S,
                     limit_s=LIMIT_S, sampler_offset_s=None, ring_scale=1.0, vctrl0=None,
                     every=(), at=(), name="run", dither=False, reads=()):
    k_int, frac = word_for(freq_hz, blocks.fref_hz, fractional)
    plant = Plant(blocks, sampler_offset_s=sampler_offset_s, ring_scale=ring_scale,
                  vctrl0=vctrl0)
    loop = ClosedLoop(dut, plant)
    for addr, data in start_writes(k_int, frac, fractional, dither=dither):
        loop.write(addr, data)
    for addr in reads:
        loop.read(addr)
    for action in every:
        loop.every_ref(action)
    for time_s, action in at:
        loop.at_time(time_s, action)
    if until is not None:
        loop.every_ref(stop_rule(until, after_lock_s, at_least_s))
    await loop.run(limit_s)
    result = summary(name, loop, blocks, k_int, frac, fractional)
    dut._log.info("%s: %s", name, ", ".join(f"{state} {t * 1e6:.3f} us"
                                            for t, state in result["states"]))
    return Run(loop, result, blocks)


def check_lock(verdict, run, label, limit_s=LOCK_LIMIT_S):
    """Lock flag and the lock rows' criteria, both within limit_s of reset."""
    result = run.result
    flag, rows = result["lock_flag_s"], result["lock_time_s"]
    verdict.figure(f"{label}lock_flag_us", us(flag))
    verdict.figure(f"{label}lock_time_us", us(rows))
    if not verdict.check(flag is not None, f"{label}no lock flag"):
        return False
    if not verdict.check(rows is not None, f"{label}lock rows not met ({result['lock_reason']})"):
        return False
    if limit_s is None:
        return True
    ok = verdict.check(flag <= limit_s, f"{label}lock flag at {us(flag)} us")
    return verdict.check(rows <= limit_s, f"{label}lock rows met at {us(rows)} us") and ok


def band_centre(blocks, band):
    return blocks.band_curve(band).at(0.5 * (blocks.window_v[0] + blocks.window_v[1]))


# cold starts

async def cold_start_case(dut, name, freq_hz, fractional=False):
    verdict = Verdict(name)
    run = await cold_start(dut, load(), freq_hz, fractional, name=name)
    result = run.result
    check_lock(verdict, run, "")
    for key in ("band", "trim", "k_trim"):
        verdict.figure(key, result[key])
    verdict.figure("bandwidth_mhz", mhz(result["bandwidth_hz"]))
    verdict.check(result["cal_error_s"] is None, f"cal_error at {us(result['cal_error_s'])} us")
    verdict.finish()


def ends_in_cal_error(verdict, run):
    """A run that must end in cal_error and never assert lock."""
    result = run.result
    verdict.figure("cal_error_us", us(result["cal_error_s"]))
    verdict.figure("states", [state for _, state in result["states"]])
    verdict.check(result["cal_error_s"] is not None, "no cal_error")
    verdict.check(not run.locked_ever(), f"lock asserted at {us(result['lock_flag_s'])} us")
    verdict.finish()


@cocotb.test()
async def cold_start_4g0(dut):
    await cold_start_case(dut, "cold_start_4g0", 4.0e9)


@cocotb.test()
async def cold_start_6g0(dut):
    await cold_start_case(dut, "cold_start_6g0", 6.0e9)


@cocotb.test()
async def cold_start_7g0(dut):
    await cold_start_case(dut, "cold_start_7g0", 7.0e9)


@cocotb.test()
async def cold_start_5g3_frac(dut):
    await cold_start_case(dut, "cold_start_5g3_frac", 5.3e9, True)


@cocotb.test()
async def cold_start_5g6_frac(dut):
    await cold_start_case(dut, "cold_start_5g6_frac", 5.6e9, True)


# a ring that can't reach

@cocotb.test()
async def cal_impossible(dut):
    verdict = Verdict("cal_impossible")
    blocks = load()
    target = 7.0e9
    top = blocks.band_curve(BANDS - 1).at(blocks.vdd_v)
    scale = 0.97 * target / top
    verdict.figure("ring_scale", round(scale, 5))
    run = await cold_start(dut, blocks, target, ring_scale=scale, until="lock",
                           name="cal_impossible")
    ends_in_cal_error(verdict, run)


# writes during calibration

@cocotb.test()
async def write_restarts(dut):
    verdict = Verdict("write_restarts")
    blocks = load()
    plans = [("settle", SETTLING, 100, 5.0e9), ("trim", TRIM, 180, 6.5e9)]
    for label, state, delay, new_freq in plans:
        k_new, _ = word_for(new_freq, blocks.fref_hz)
        written = {}

        def write_in_state(loop, state=state, delay=delay, k_new=k_new, written=written):
            word = loop.word
            if written or word is None or word.state != state:
                return
            entered = entries(loop.status, state)[-1].ref
            if loop.ref - entered >= delay:
                loop.write(FREQ, k_new)
                written["ref"] = loop.ref + 1
                written["time_s"] = loop.ref_time + loop.tref

        run = await cold_start(dut, blocks, 6.0e9, every=[write_in_state],
                               at_least_s=0.0, name=f"write_restarts_{label}")
        result = run.result
        prefix = f"{label}_"
        if not verdict.check(bool(written), f"{label}: state never reached for the write"):
            continue
        after = [word for word in run.status if word.ref >= written["ref"]]
        restart = after[0] if after else None
        verdict.figure(prefix + "write_us", us(written["time_s"]))
        verdict.check(restart is not None and restart.state == SEARCH
                      and restart.ref == written["ref"],
                      f"{label}: no restart from band search at the write "
                      f"({restart.state if restart else 'nothing'} at ref "
                      f"{restart.ref if restart else '-'})")
        first_band = [w.band for w in run.status if w.ref <= written["ref"] + 2][-1]
        verdict.check(first_band == 4, f"{label}: band search began at band {first_band}")
        verdict.check(not any(word.state == FAILED for word in after),
                      f"{label}: cal_error after the restart")
        verdict.check(result["k_trim"] == k_new, f"{label}: k_trim {result['k_trim']}, not {k_new}")
        flag = result["lock_flag_s"]
        verdict.check(flag is not None and flag > written["time_s"],
                      f"{label}: no lock after the write")
        verdict.figure(prefix + "lock_flag_us", us(flag))
        verdict.figure(prefix + "lock_time_us", us(result["lock_time_s"]))
        rows = result["lock_time_s"]
        verdict.check(rows is not None and rows > written["time_s"],
                      f"{label}: lock rows not met at the new target ({result['lock_reason']})")
    verdict.finish()


REFUSED = [
    ("freq_k7_integer", FREQ, 0x0007),
    ("freq_k0_fractional", FREQ, 0x0008),
    ("freq_k6_fractional", FREQ, 0x000E),
    ("freq_k7_fractional", FREQ, 0x000F),
    ("freq_k6_dithered", FREQ, 0x0016),
    ("freq_mode3", FREQ, 0x001C),
    ("unknown_address", 9, 0x1234),
    ("status_read_only", STATUS, 0x0000),
    ("counts_read_only", COUNTS, 0xFFFF),
    ("target_zero", TRIM_TARGET, 0x0000),
    ("target_low_zero", TRIM_TARGET, 0x3200),
    ("target_high_zero", TRIM_TARGET, 0x0032),
    ("settle_zero", SETTLE, 0x0000),
    ("settle_bits_zero", SETTLE, 0xF000),
]


def observable(run):
    """Band, trim, k and lock of a run, with times, for an exact comparison."""
    words = [(w.time_s, w.state, w.band, w.trim, w.lock, w.loss, w.cal_error)
             for w in run.status]
    changed = [w for i, w in enumerate(words) if i == 0 or w[1:] != words[i - 1][1:]]
    return changed, list(run.trace.div_time_s), list(run.trace.div_ratio)


@cocotb.test()
async def bad_writes(dut):
    verdict = Verdict("bad_writes")
    blocks = load()
    freq = 6.0e9
    reference = await cold_start(dut, blocks, freq, at_least_s=0.0, after_lock_s=1e-6,
                                 name="bad_writes_reference")
    end_s = reference.loop.stopped_s
    if not verdict.check(reference.result["lock_flag_s"] is not None, "reference run did not lock"):
        verdict.finish()

    # write times spread over search, settle, trim, acquire and locked
    marks = [reference.state_entries(state)[0] for state in (SEARCH, SETTLING, TRIM, ACQUIRE)]
    marks.append(reference.result["lock_flag_s"])
    times = [marks[i % len(marks)] + (20 + 30 * (i // len(marks))) * blocks.tref_s
             for i in range(len(REFUSED))]
    base = observable(reference)
    for (label, addr, data), when in zip(REFUSED, times):
        def refuse(loop, addr=addr, data=data):
            loop.write(addr, data)

        run = await cold_start(dut, blocks, freq, until=None, limit_s=end_s,
                               at=[(when, refuse)], name=f"bad_writes_{label}")
        write = [w for w in run.loop.writes if w[2] == addr and w[3] == data and w[0] > 50e-9]
        if not verdict.check(len(write) == 1, f"{label}: the write was not made"):
            continue
        taken_ref = write[0][1]
        flagged = [w for w in run.status if w.ref >= taken_ref]
        set_now = bool(flagged) and flagged[0].ref == taken_ref and flagged[0].refused == 1
        stays = all(w.refused for w in flagged)
        verdict.check(set_now and stays, f"{label}: refused bit not set and held")
        same = observable(run) == base
        verdict.check(same, f"{label}: band, trim, k or lock differ from the run without it")
    verdict.figure("writes", [label for label, _, _ in REFUSED])
    verdict.figure("write_times_us", [us(t) for t in times])
    verdict.figure("end_us", us(end_s))
    verdict.finish()


# review findings

@cocotb.test()
async def r4_hop(dut):
    verdict = Verdict("r4_hop")
    blocks = load()
    run = await cold_start(dut, blocks, 5.6e9, True, name="r4_hop")
    result = run.result
    hop = None
    if result["k_trim"] is not None:
        hop = abs(result["target_ratio"] - (16 + 2 * result["k_trim"])) * blocks.fref_hz
    verdict.figure("k_trim", result["k_trim"])
    verdict.figure("hop_mhz", mhz(hop))
    verdict.check(result["k_trim"] == 3, f"k_trim {result['k_trim']}, not 3")
    verdict.check(hop is not None and hop <= HOP_LIMIT_HZ, f"hop {mhz(hop)} MHz")
    if result["switch_s"] is not None:
        count, _ = slips(run.trace, result["switch_s"])
        verdict.figure("slips_after_switch", count)
        verdict.check(count == 0, f"{count} divider cycles slipped after the switch")
    check_lock(verdict, run, "", limit_s=None)
    verdict.finish()


@cocotb.test()
async def r5_top(dut):
    verdict = Verdict("r5_top")
    blocks = load()
    # one band scaled to a centre of 7.45 GHz, which band search must then choose
    centres = [band_centre(blocks, band) for band in range(BANDS)]
    band = min(range(BANDS), key=lambda b: abs(centres[b] - 7.45e9))
    scale = 7.45e9 / centres[band]
    run = await cold_start(dut, blocks, 7.0e9, ring_scale=scale, name="r5_top")
    result = run.result
    chosen = result["band"]
    centre = centres[chosen] * scale if chosen is not None else None
    verdict.figure("ring_scale", round(scale, 5))
    verdict.figure("band", chosen)
    verdict.figure("band_centre_ghz", None if centre is None else round(centre / 1e9, 4))
    verdict.figure("k_trim", result["k_trim"])
    where = "nowhere" if centre is None else f"at {centre / 1e9:.3f} GHz"
    verdict.check(centre is not None and 7.3e9 <= centre <= 7.6e9,
                  f"chosen band {chosen} is centred {where}, not at 7.3 to 7.6 GHz")
    verdict.check(result["k_trim"] is not None and result["k_trim"] <= 6,
                  f"k_trim {result['k_trim']}")
    check_lock(verdict, run, "", limit_s=None)
    verdict.finish()


@cocotb.test()
async def r6_offset(dut):
    verdict = Verdict("r6_offset")
    blocks = load()
    widths = {}
    for label, offset in (("none", 0.0), ("plus", 10e-12), ("minus", -10e-12)):
        run = await cold_start(dut, blocks, 6.0e9, until="switch", sampler_offset_s=offset,
                               name=f"r6_offset_{label}")
        widths[label] = run.result["bandwidth_hz"]
        verdict.figure(f"{label}_sums", [run.result["s1"], run.result["s2"]])
        verdict.figure(f"{label}_trim", run.result["trim"])
        verdict.figure(f"{label}_bandwidth_mhz", mhz(widths[label]))
    if verdict.check(widths["none"] is not None, "no bandwidth without offset"):
        for label in ("plus", "minus"):
            if verdict.check(widths[label] is not None, f"no bandwidth with the {label} offset"):
                change = widths[label] / widths["none"] - 1
                verdict.figure(f"{label}_change_percent", round(100 * change, 2))
                verdict.check(abs(change) <= OFFSET_TOLERANCE,
                              f"{label} 10 ps moves the bandwidth {100 * change:.1f} %")
    verdict.finish()


async def floor_case(dut, name, above):
    verdict = Verdict(name)
    blocks = load()
    target = 4.0e9
    floor = blocks.band_curve(0).at(0.0)
    scale = target * (1 + above) / floor
    run = await cold_start(dut, blocks, target, ring_scale=scale, name=name)
    verdict.figure("ring_scale", round(scale, 5))
    ends_in_cal_error(verdict, run)


@cocotb.test()
async def r7_floor_0p5(dut):
    await floor_case(dut, "r7_floor_0p5", 0.005)


@cocotb.test()
async def r7_floor_1p25(dut):
    await floor_case(dut, "r7_floor_1p25", 0.0125)


def ceiling_blocks(blocks, band, ceiling_hz):
    """The same figures with one band ending flat at ceiling_hz, a ring that can go no faster."""
    d = blocks.to_dict()
    curve = blocks.band_curve(band)
    top_v = curve.voltage(ceiling_hz)
    table = d["bands"][band]
    points = [(v, f) for v, f in zip(table["vctrl_v"], table["freq_hz"]) if v < top_v - 0.01]
    points += [(top_v - 0.003, curve.at(top_v - 0.003)), (top_v, ceiling_hz)]
    points += [(v, ceiling_hz) for v in (top_v + 0.05, max(top_v + 0.1, blocks.vdd_v))]
    d["bands"][band] = {"vctrl_v": [v for v, _ in points], "freq_hz": [f for _, f in points]}
    return Blocks.from_dict(d)


def slow_after_lock(scale, moved, give_back_at=None):
    """Action that slows the ring 250 cycles after lock, then stops at loss of lock or
    LOSS_CYCLES after the slowdown. With give_back_at, the ring gets its speed back once the
    divider has slipped that many cycles against the reference."""
    def action(loop):
        word = loop.word
        if not moved and word is not None and word.lock:
            moved["from_ref"] = loop.ref
        if moved and "ref" not in moved and loop.ref >= moved["from_ref"] + 250:
            loop.plant.ring_scale = scale * SLOWDOWN
            moved["ref"] = loop.ref
            moved["time_s"] = loop.ref_time
        if give_back_at and "ref" in moved and "back_ref" not in moved:
            _, net = slips(loop.plant.trace, moved["time_s"])
            if abs(net) >= give_back_at:
                loop.plant.ring_scale = scale
                moved["back_ref"] = loop.ref
        if word is not None and word.cal_error:
            loop.stop(0.0)
        if "ref" in moved and (not word.lock or word.loss):
            moved.setdefault("lost_ref", loop.ref)
            moved.setdefault("lost_s", loop.ref_time)
            loop.stop(1e-6)
        elif "ref" in moved and loop.ref > moved["ref"] + LOSS_CYCLES + 100:
            loop.stop(0.0)
    return action


async def slowdown_run(dut, name, give_back_at=None):
    """A lock at 7.0 GHz that the ring then can't hold: verdict, run, what moved, and whether
    the loop locked before the slowdown."""
    verdict = Verdict(name)
    plant = load()
    target = 7.0e9
    band = BANDS - 1

    # Band search sees the top band 1.5 % below the target, and the band ends 0.5 % above it,
    # so the loop locks 0.5 % under the ring's ceiling and can't follow a 1 % slowdown.
    scale = 0.985 * target / plant.band_curve(band).at(plant.preset.voltage_v)
    blocks = ceiling_blocks(plant, band, target / 0.995 / scale)
    moved = {}
    run = await cold_start(dut, blocks, target, ring_scale=scale, until=None,
                           every=[slow_after_lock(scale, moved, give_back_at)], name=name)
    verdict.figure("ring_scale", round(scale, 5))
    verdict.figure("band", run.result["band"])
    verdict.figure("lock_flag_us", us(run.result["lock_flag_s"]))
    return verdict, run, moved, verdict.check("ref" in moved, "no lock before the slowdown")


@cocotb.test()
async def r7_slowdown(dut):
    verdict, _, moved, locked = await slowdown_run(dut, "r7_slowdown")
    if locked:
        verdict.figure("slowdown_us", us(moved["time_s"]))
        lost = moved.get("lost_ref")
        cycles = None if lost is None else lost - moved["ref"]
        verdict.figure("cycles_to_loss", cycles)
        seen = "never seen" if cycles is None else f"after {cycles} cycles"
        verdict.check(cycles is not None and cycles <= LOSS_CYCLES, f"loss of lock {seen}")
    verdict.finish()


@cocotb.test()
async def r7_two_slips(dut):
    # The slowdown of r7_slowdown ends at the second slipped cycle, the least drift that the
    # lock detector must refuse. The loop then locks again, so only that moment shows the loss.
    verdict, run, moved, locked = await slowdown_run(dut, "r7_two_slips", give_back_at=2)
    if locked:
        back = moved.get("back_ref")
        lost = moved.get("lost_ref")
        verdict.figure("cycles_to_two_slips", None if back is None else back - moved["ref"])
        verdict.figure("cycles_to_loss", None if lost is None else lost - moved["ref"])
        _, net = slips(run.trace, moved["time_s"], moved.get("lost_s", run.trace.end_s))
        verdict.figure("slips_net", net)
        verdict.check(abs(net) <= 2, f"the divider slipped {abs(net)} cycles, not two")
        verdict.check(lost is not None or back is not None,
                      "the divider never slipped two cycles")
        verdict.check(lost is not None, "lock held with the count two from its value at lock")
    verdict.finish()


@cocotb.test()
async def r8_measurements(dut):
    verdict = Verdict("r8_measurements")
    run = await cold_start(dut, load(), 6.0e9, until="switch", name="r8_measurements")
    found = {m["measurement"]: m for m in run.result["measurements"]}
    for number in (1, 2):
        m = found.get(number)
        width = m["bandwidth_hz"] if m else None
        verdict.figure(f"sum{number}", m["sum"] if m else None)
        verdict.figure(f"trim{number}", m["trim"] if m else None)
        verdict.figure(f"bandwidth{number}_mhz", mhz(width))
        verdict.check(width is not None, f"no bandwidth after measurement {number}")
    second = found.get(2, {}).get("bandwidth_hz")
    if second is not None:
        error = second / TARGET_BANDWIDTH_HZ - 1
        verdict.figure("error_percent", round(100 * error, 2))
        verdict.check(abs(error) <= BANDWIDTH_TOLERANCE,
                      f"bandwidth after the second measurement {mhz(second)} MHz")
    verdict.finish()


@cocotb.test()
async def r9_one_cycle(dut):
    verdict = Verdict("r9_one_cycle")
    blocks = load()
    for freq in (6.0e9, 4.0e9):
        label = f"{freq / 1e9:.1f}GHz"
        run = await cold_start(dut, blocks, freq, until="switch", name=f"r9_{label}")
        k_trim = run.result["k_trim"]
        trims = run.state_entries(TRIM)
        switches = run.state_entries(ACQUIRE)
        if not verdict.check(bool(trims) and bool(switches) and k_trim is not None,
                             f"{label}: trim did not run to the switch"):
            continue
        start, end = trims[-1], switches[-1]
        requests = [m.time_s for m in run.loop.requests if start <= m.time_s <= end]
        div = np.asarray(run.trace.div_time_s)
        ratios = np.asarray(run.trace.div_ratio)
        inside = (div >= start) & (div <= end)
        lengthen = [True] * 4 if k_trim == 0 else [True, False, True, False]
        changed_per_request = []
        for index, request in enumerate(requests):
            upto = requests[index + 1] if index + 1 < len(requests) else end
            window = inside & (div >= request) & (div < upto)
            changed = ratios[window & (ratios != 16 + 2 * k_trim)]
            changed_per_request.append([int(r) for r in changed])
        before = inside & (div < requests[0]) if requests else inside
        verdict.figure(f"{label}_requests", len(requests))
        verdict.figure(f"{label}_changed_ratios", changed_per_request)
        verdict.check(len(requests) == 4, f"{label}: {len(requests)} requests, not 4")
        verdict.check(not np.any(ratios[before] != 16 + 2 * k_trim),
                      f"{label}: changed cycle before the first request")
        for index, changed in enumerate(changed_per_request[:4]):
            expected = 16 + 2 * (k_trim + (1 if lengthen[index] else -1))
            verdict.check(changed == [expected],
                          f"{label}: request {index + 1} changed {changed}, not [{expected}]")
    verdict.finish()


@cocotb.test()
async def r12_preset(dut):
    verdict = Verdict("r12_preset")
    blocks = load()
    first_count = {}

    def watch_count(loop):
        if "ref" not in first_count and loop.state == SEARCH:
            if loop.dut.search.state.value.to_unsigned() == 2:
                first_count["ref"] = loop.ref
                first_count["vctrl_v"] = loop.plant.vctrl

    run = await cold_start(dut, blocks, 6.0e9, until="close", vctrl0=0.0,
                           every=[watch_count], name="r12_preset")
    closes = entries(run.status, SETTLING)
    searches = entries(run.status, SEARCH)
    if not verdict.check(bool(closes) and bool(searches), "the loop never closed"):
        verdict.finish()
    close = closes[0]
    preset = [(t, value) for t, name, value in run.trace.controls if name == "preset"]
    verdict.figure("preset_changes_us", [[us(t), bool(v)] for t, v in preset])
    verdict.check(preset[0] == (0.0, True) and len(preset) == 2 and not preset[1][1]
                  and abs(preset[1][0] - close.time_s) < 1e-12,
                  "preset not closed from reset until the loop closes")
    if verdict.check("ref" in first_count, "no band search count seen"):
        wait = first_count["ref"] - searches[0].ref
        verdict.figure("first_count_after_bias_cycles", wait)
        verdict.figure("vctrl_at_first_count_v", round(first_count["vctrl_v"], 5))
        verdict.figure("preset_v", round(blocks.preset.voltage_v, 5))
        verdict.check(wait >= FIRST_WAIT, f"first count {wait} cycles after bias wait")
    verdict.finish()


@cocotb.test()
async def q1_drift(dut):
    verdict = Verdict("q1_drift")
    blocks = load()
    low, high = (blocks.drift.low, blocks.drift.high) if blocks.drift else DRIFT_DEFAULT
    verdict.figure("drift", [low, high])
    # Drift over temperature and supply is slow, so the ring moves in a ramp over 2 us.
    for freq in (4.0e9, 7.0e9):
        for start, end in ((low, high), (high, low)):
            label = f"{freq / 1e9:.1f}GHz_{'up' if end > start else 'down'}"
            move = {}

            def ramp(loop, start=start, end=end, move=move):
                word = loop.word
                if word is not None and word.cal_error:
                    loop.stop(0.0)
                if "from" not in move:
                    if word is not None and word.lock:
                        move["from"] = loop.ref
                        move["vctrl_from_v"] = loop.plant.vctrl
                    return
                step = loop.ref - move["from"]
                if step <= DRIFT_RAMP_CYCLES:
                    loop.plant.ring_scale = 1 + start + (end - start) * step / DRIFT_RAMP_CYCLES
                move["vctrl_to_v"] = loop.plant.vctrl
                if not word.lock or word.loss or word.cal_error:
                    move.setdefault("lost_s", loop.ref_time)
                if step == DRIFT_RAMP_CYCLES:
                    loop.stop(LOCK_TAIL_S)

            run = await cold_start(dut, blocks, freq, ring_scale=1 + start, until=None,
                                   every=[ramp], name=f"q1_{label}")
            verdict.figure(f"{label}_lock_flag_us", us(run.result["lock_flag_s"]))
            if not verdict.check("from" in move, f"{label}: no lock before the move"):
                continue
            verdict.figure(f"{label}_band", run.result["band"])
            verdict.figure(f"{label}_vctrl_v", [round(move["vctrl_from_v"], 4),
                                                round(move["vctrl_to_v"], 4)])
            verdict.check("lost_s" not in move,
                          f"{label}: lock lost at {us(move.get('lost_s'))} us")
    verdict.finish()


@cocotb.test()
async def q2_settle(dut):
    verdict = Verdict("q2_settle")
    for corner in ("tt", "ss"):
        try:
            blocks = load(corner)
        except (FileNotFoundError, ValueError) as error:
            verdict.check(False, f"{corner}: {error}")
            continue
        run = await cold_start(dut, blocks, 7.0e9, until="trim", name=f"q2_{corner}")
        error = run.result["trim_start_error_s"]
        verdict.figure(f"{corner}_phase_error_ps",
                       None if error is None else round(error * 1e12, 3))
        verdict.check(error is not None and error < PHASE_LIMIT_S,
                      f"{corner}: phase error before the first probe "
                      + ("unknown" if error is None else f"{error * 1e12:.2f} ps"))
    verdict.finish()


@cocotb.test()
async def s3_slips(dut):
    verdict = Verdict("s3_slips")
    blocks = load()
    target = 6.0e9

    # The ring is made slow on the target at the edge where the loop closes, by the first of
    # SLOW_STARTS that makes the first acquisition slip S3_SLIPS cycles or more.
    for slow in SLOW_STARTS:
        step = {}

        def slow_start(loop, slow=slow, step=step):
            word = loop.word
            if not step and word is not None and word.state == SETTLING:
                plant = loop.plant
                now = plant.frequency_hz()
                plant.ring_scale *= slow * target / now
                step["scale"] = plant.ring_scale
                step["from_hz"] = now

        run = await cold_start(dut, blocks, target, every=[slow_start],
                               name=f"s3_slips_{round(slow * 100)}")
        result = run.result
        if not step or (result["slips"] is not None and result["slips"] >= S3_SLIPS):
            break
    verdict.figure("slow_start", slow)
    verdict.figure("ring_scale", None if not step else round(step["scale"], 5))
    verdict.figure("band", result["band"])
    verdict.figure("slips", result["slips"])
    verdict.figure("slips_net", result["slips_net"])
    verdict.check(bool(step), "the loop never closed")
    verdict.check(result["slips"] is not None and result["slips"] >= S3_SLIPS,
                  f"first acquisition slipped {result['slips']} cycles, fewer than "
                  f"{S3_SLIPS}, at {slow:.2f} of the target")
    check_lock(verdict, run, "", limit_s=None)
    verdict.finish()


# the dithered mode

def mode1_record(k_int, frac):
    """Mode 1's sequence from reset for a word of the committed record, from the record's own
    generator, which must give the record's first entries and sha256."""
    record = json.loads(MODE1_RECORD.read_text())
    entry = next((w for w in record["words"] if (w["k_int"], w["frac"]) == (k_int, frac)), None)
    if entry is None:
        raise ValueError(f"no record of k_int {k_int}, frac {frac}")
    spec = importlib.util.spec_from_file_location("mode1_record", MODE1_RECORD.with_suffix(".py"))
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    words = generator.sequence(k_int, frac, entry["edges"])
    if (words[:len(entry["first"])] != entry["first"]
            or hashlib.sha256(bytes(words)).hexdigest() != entry["sha256"]):
        raise ValueError(f"the record's generator no longer gives the record of {entry['name']}")
    return words


def words_between(run, start_s, end_s=np.inf):
    """k of each divide cycle that begins between two times."""
    div = np.asarray(run.trace.div_time_s)
    ratios = np.asarray(run.trace.div_ratio)
    chosen = (div >= start_s) & (div < end_s)
    return [int(ratio - 16) // 2 for ratio in ratios[chosen]]


def modulator_words(words, k_trim):
    """The words after the trim ratio's last cycle, and how many cycles that took, or None."""
    lead = next((index for index, k in enumerate(words) if k != k_trim), None)
    if lead is None or lead > WORD_EDGES:
        return None, lead
    return words[lead:], lead


def first_difference(seen, other):
    return next((index for index, (a, b) in enumerate(zip(seen, other)) if a != b), None)


def ratio_error_ppm(run, target_ratio):
    """Mean output ratio over the run's last TAIL_S against the target."""
    cycles = np.asarray(run.trace.output_cycles)
    count = int(round(TAIL_S / run.trace.period_s))
    if len(cycles) <= count:
        raise ValueError(f"{len(cycles)} reference edges, fewer than {TAIL_S * 1e6:g} us")
    return (float(cycles[-1] - cycles[-1 - count]) / count / target_ratio - 1) * 1e6


def check_leg(verdict, run, label, start_s, end_s, k_trim, expected):
    """The words from an acquire on: the trim ratio, then exactly the expected sequence."""
    seen, lead = modulator_words(words_between(run, start_s, end_s), k_trim)
    verdict.figure(f"{label}_edges_to_word", lead)
    if not verdict.check(seen is not None, f"{label}: the fractional word never reached k"):
        return None
    verdict.figure(f"{label}_edges", len(seen))
    mismatch = first_difference(seen, expected)
    verdict.check(len(seen) <= len(expected) and mismatch is None,
                  f"{label}: k leaves the expected sequence at edge {mismatch}")
    return seen


@cocotb.test()
async def dithered_5g3(dut):
    verdict = Verdict("dithered_5g3")
    blocks = load()
    freq = 5.3e9
    k_int, frac = word_for(freq, blocks.fref_hz, True)
    written = {}

    # mode 3 once the loop has held lock for SWITCH_CYCLES
    def refuse_mode3(loop):
        word = loop.word
        if "lock_ref" not in written and word is not None and word.lock:
            written["lock_ref"] = loop.ref
        if ("lock_ref" in written and "ref" not in written
                and loop.ref >= written["lock_ref"] + SWITCH_CYCLES):
            loop.write(FREQ, freq_word(k_int) | (3 << 3))
            loop.read(FREQ)
            written["ref"] = loop.ref + 1
            written["time_s"] = loop.ref_time + loop.tref

    run = await cold_start(dut, blocks, freq, True, dither=True, reads=[FREQ],
                           every=[refuse_mode3], name="dithered_5g3")
    result = run.result
    reads = [value for _, _, addr, value in run.loop.reads if addr == FREQ]
    verdict.figure("freq_reads", [f"{value:#06x}" for value in reads])
    verdict.check(reads[:1] == [freq_word(k_int, True, True)], "FREQ does not read back mode 2")
    check_lock(verdict, run, "")
    error = ratio_error_ppm(run, result["target_ratio"])
    verdict.figure("ratio_error_ppm", round(error, 3))
    verdict.check(abs(error) <= FREQUENCY_PPM, f"locked {error:.1f} ppm off the word's ratio")

    # the modulator runs the reference's dithered sequence through the refused write
    switches = run.state_entries(ACQUIRE)
    k_trim = result["k_trim"]
    if verdict.check(bool(switches) and k_trim is not None, "no acquire"):
        length = len(run.trace.div_ratio)
        seen = check_leg(verdict, run, "dithered", switches[-1], np.inf, k_trim,
                         k_sequence(k_int, frac, length, dither=True))
        if seen is not None:
            plain = mode1_record(k_int, frac)
            leaves = first_difference(seen, plain)
            shifted = first_difference(seen, [k_int] + plain)
            verdict.figure("leaves_mode1_at_edge", leaves)
            verdict.figure("leaves_mode1_after_clear_at_edge", shifted)
            verdict.check(leaves is not None and shifted is not None,
                          "the dithered words follow mode 1's sequence")

    # mode 3 is refused and changes nothing
    if verdict.check("ref" in written, "no lock before the mode 3 write"):
        after = [word for word in run.status if word.ref >= written["ref"]]
        verdict.figure("mode3_write_us", us(written["time_s"]))
        verdict.check(bool(after) and after[0].ref == written["ref"]
                      and all(word.refused for word in after), "mode 3 not refused")
        verdict.check(all(word.lock and not word.loss and word.state != SEARCH for word in after),
                      "the run changed after the refused write")
        verdict.check(reads[1:] == [freq_word(k_int, True, True)],
                      "FREQ changed after the refused write")
    verdict.finish()


@cocotb.test()
async def mode_switches(dut):
    verdict = Verdict("mode_switches")
    blocks = load()
    freq = 5.3e9
    k_int, frac = word_for(freq, blocks.fref_hz, True)
    legs = [True, False, True]
    writes = []

    # the next mode SWITCH_CYCLES after each lock, and the end LOCK_TAIL_S after the last
    def switch(loop):
        word = loop.word
        if word is None:
            return
        if word.cal_error:
            loop.stop(0.0)
        since = writes[-1]["ref"] if writes else 0
        locks = [w.ref for w in loop.status if w.lock and w.ref > since]
        if not locks:
            return
        if len(writes) == len(legs) - 1:
            loop.stop(LOCK_TAIL_S)
        elif loop.ref >= locks[0] + SWITCH_CYCLES:
            loop.write(FREQ, freq_word(k_int, True, legs[len(writes) + 1]))
            loop.read(FREQ)
            writes.append({"ref": loop.ref + 1, "time_s": loop.ref_time + loop.tref})

    run = await cold_start(dut, blocks, freq, True, dither=True, reads=[FREQ], until=None,
                           every=[switch], limit_s=40e-6, name="mode_switches")
    result = run.result
    reads = [value for _, _, addr, value in run.loop.reads if addr == FREQ]
    verdict.figure("freq_reads", [f"{value:#06x}" for value in reads])
    verdict.figure("switches_us", [us(w["time_s"]) for w in writes])
    verdict.check(reads == [freq_word(k_int, True, dither) for dither in legs],
                  "FREQ does not read back each mode")
    if not verdict.check(len(writes) == len(legs) - 1, "the loop did not lock before each switch"):
        verdict.finish()

    # each write restarts from band search and locks again
    for number, write in enumerate(writes, start=2):
        after = [word for word in run.status if word.ref >= write["ref"]]
        verdict.check(bool(after) and after[0].ref == write["ref"] and after[0].state == SEARCH,
                      f"leg {number}: no restart from band search at the write")
        verdict.check(any(word.lock for word in after), f"leg {number}: no lock")
    verdict.check(result["cal_error_s"] is None, f"cal_error at {us(result['cal_error_s'])} us")

    # words of each leg: dithered, mode 1's record, dithered again from its seed
    k_trim = result["k_trim"]
    length = len(run.trace.div_ratio)
    expected = {True: k_sequence(k_int, frac, length, dither=True),
                False: mode1_record(k_int, frac)}
    bounds = [0.0] + [w["time_s"] for w in writes] + [np.inf]
    for number, dither in enumerate(legs, start=1):
        switch_s = [t for t in run.state_entries(ACQUIRE) if bounds[number - 1] <= t < bounds[number]]
        label = f"leg{number}_{'dithered' if dither else 'mode1'}"
        if verdict.check(bool(switch_s), f"{label}: no acquire"):
            check_leg(verdict, run, label, switch_s[-1], bounds[number], k_trim, expected[dither])

    # the last leg meets the lock rows at the word's ratio, within LOCK_LIMIT_S of its write
    try:
        lock_s = fractional_lock(run.trace, result["target_ratio"], writes[-1]["time_s"]).lock_time_s
    except LockError as error:
        lock_s = None
        verdict.check(False, f"last leg: lock rows not met ({error})")
    verdict.figure("last_leg_lock_time_us", us(lock_s))
    verdict.check(lock_s is None or lock_s <= LOCK_LIMIT_S,
                  f"last leg: lock rows met {us(lock_s)} us after the write")
    error = ratio_error_ppm(run, result["target_ratio"])
    verdict.figure("ratio_error_ppm", round(error, 3))
    verdict.check(abs(error) <= FREQUENCY_PPM, f"locked {error:.1f} ppm off the word's ratio")
    verdict.finish()
