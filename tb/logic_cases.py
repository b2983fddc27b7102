"""Cases of the logic bench: two logic instances, each around its own end of the link model."""
import json
import pathlib
import traceback

import cocotb

import logic_harness as lh
from model import Link

# words allowed for one training, well above the sum of the phase time-outs
TRAINING_LIMIT = 6000

# A slew code is taken as found when its worst-phase echo in the model is within
# this of the best code's. At tt_25c codes 1 and 2 lie 1.3 mV apart and code 0
# adds 50 mV.
SLEW_ECHO_MV = 2.0


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.checks = lh.Checks()
        self.figures = {}
        near_link = Link.load(case["near_pulses"])
        far_link = Link.load(case["far_pulses"])
        self.near = lh.End(dut.near, "near", near_link, case.get("near_echo_phase", 0.0),
                           case.get("near_skew_ps", 0.0), case.get("near_noise_seed"))
        self.far = lh.End(dut.far, "far", far_link, case.get("far_echo_phase", 0.0),
                          case.get("far_skew_ps", 0.0), case.get("far_noise_seed"))
        self.near.partner = self.far
        self.far.partner = self.near
        self.leader = self.near if case.get("near_leader", True) else self.far

    async def power_up(self):
        dut = self.dut
        dut.near.leader.value = 1 if self.leader is self.near else 0
        dut.far.leader.value = 1 if self.leader is self.far else 0
        dut.cut_to_near.value = 1 if self.case.get("cut_to_near") else 0
        for end in (self.near, self.far):
            cocotb.start_soon(end.transmit())
            cocotb.start_soon(end.receive())
        cocotb.start_soon(lh.reset(self.near))
        await lh.reset(self.far)
        await lh.words(self.near, 24)

    async def train(self):
        """Start the leader and wait for it to settle; returns words to lock or fail."""
        begin = self.leader.words
        await lh.start(self.leader)
        settled = await lh.wait_settled(self.leader, TRAINING_LIMIT)
        if settled is None:
            return None
        # the follower settles a few words after the leader
        await lh.words(self.leader, 40)
        return self.leader.words - begin

    def expect_lock(self, end):
        status = end.status()
        return self.checks.add(f"{end.name}_locks", status["state"] == lh.LOCK,
                               f"state {lh.STATE_NAMES.get(status['state'])}, phase {status['phase']}, "
                               f"cause {lh.CAUSES.get(status['cause'])}")

    def expect_fail(self, end, cause):
        status = end.status()
        ok = status["state"] == lh.FAIL and status["cause"] == cause
        self.checks.add(f"{end.name}_fails_{lh.CAUSES[cause]}", ok,
                        f"state {lh.STATE_NAMES.get(status['state'])}, phase {status['phase']}, "
                        f"cause {lh.CAUSES.get(status['cause'])}")
        return ok

    def check_codes(self, end, skew_ps, echo_phase):
        """Codes of a locked end against the model's own best."""
        link = end.link
        codes = end.read_codes()
        figures = {f"{end.name}_{name}": value for name, value in codes.items()}
        for slicer in (0, 1):
            best = lh.ideal_trim(link, slicer)
            figures[f"{end.name}_best_trim{slicer}"] = round(best, 2)
            self.checks.add(f"{end.name}_trim{slicer}_near_model", abs(codes[f"trim{slicer}"] - best) <= 2.0,
                            f"trim {codes[f'trim{slicer}']}, model {best:.2f}")
        low, high = lh.run_around(link, codes, skew_ps, echo_phase)
        figures[f"{end.name}_run"] = [low, high]
        if low is not None and high is not None:
            centre = (low + high) / 2
            figures[f"{end.name}_best_dsk"] = centre
            self.checks.add(f"{end.name}_dsk_centred", abs(codes["dsk"] - centre) <= 2.5,
                            f"dsk {codes['dsk']}, whole run {low}..{high} in the model")
        else:
            self.checks.add(f"{end.name}_dsk_centred", False,
                            f"dsk {codes['dsk']} lies in no whole passing run of the model "
                            f"(run reaches {low}..{high}, None at an end or where dsk fails)")
        null = lh.strength_null(link, codes)
        figures[f"{end.name}_best_rep_str"] = null
        echoes = [link.margins(dict(codes, rep_slew=slew))["echo_mv"] for slew in range(4)]
        best_slew = min(range(4), key=echoes.__getitem__)
        figures[f"{end.name}_best_rep_slew"] = best_slew
        found = echoes[codes["rep_slew"]]
        self.checks.add(f"{end.name}_rep_slew_near_model", found <= echoes[best_slew] + SLEW_ECHO_MV,
                        f"rep_slew {codes['rep_slew']} leaves {found:.1f} mV of worst-phase echo, "
                        f"the model's best {best_slew} leaves {echoes[best_slew]:.1f} mV")
        if self.case.get("reference"):
            # the model's view of the codes found, for the report
            margins = link.margins(codes)
            best_dsk, best_margin = lh.best_timing(link, codes)
            figures[f"{end.name}_echo_mv_by_slew"] = [round(value, 2) for value in echoes]
            figures[f"{end.name}_timing_margin_ui"] = round(margins["timing_margin_ui"], 3)
            figures[f"{end.name}_voltage_margin_mv"] = round(margins["voltage_margin_mv"], 2)
            figures[f"{end.name}_best_timing_dsk"] = best_dsk
            figures[f"{end.name}_best_timing_margin_ui"] = round(best_margin, 3)
        self.checks.add(f"{end.name}_rep_str_near_model", abs(codes["rep_str"] - null) <= 2,
                        f"rep_str {codes['rep_str']}, settled residual null of the model at {null}")
        self.figures.update(figures)
        return low, high

    async def check_registers(self, end):
        """STATUS, CODES and ERRCOUNT through the APB port after lock and a stretch of mission traffic."""
        await lh.words(end, 120)
        status, error = await lh.apb_read(end, lh.STATUS)
        self.checks.add(f"{end.name}_status_register_lock", (status >> 7) & 1 == 1 and error == 0,
                        f"STATUS 0x{status:06x}")
        codes_value, _ = await lh.apb_read(end, lh.CODES)
        codes = end.read_codes()
        expected = ((codes["trim0"] & 63) | (codes["trim1"] & 63) << 8 | codes["rep_str"] << 16
                    | codes["rep_slew"] << 21 | codes["dsk"] << 24)
        self.checks.add(f"{end.name}_codes_register", codes_value == expected,
                        f"CODES 0x{codes_value:08x}, outputs 0x{expected:08x}")
        errors, _ = await lh.apb_read(end, lh.ERRCOUNT)
        self.figures[f"{end.name}_mission_errors"] = errors
        self.checks.add(f"{end.name}_mission_error_free", errors == 0, f"ERRCOUNT {errors} after lock")

    def finish(self):
        for end in (self.near, self.far):
            self.checks.add(f"{end.name}_dsk_one_code_a_word", end.dsk_jumps == 0,
                            f"{end.dsk_jumps} steps larger than one code {end.dsk_jump_first}")
            self.checks.add(f"{end.name}_no_unknown_output", end.unknown_words == 0 and end.words > 0,
                            f"{end.unknown_words} words with an unknown output {end.unknown_first}")
            self.checks.add(f"{end.name}_replica_off_while_idle", end.replica_idle_words == 0,
                            f"{end.replica_idle_words} words with rep_en high and the driver idle {end.replica_idle_first}")
        out = pathlib.Path(self.case["out"])
        out.mkdir(parents=True, exist_ok=True)
        result = dict(case=self.case["name"], checks=self.checks.items, figures=self.figures,
                      cal_fail=self.case.get("cal_fail", False))
        (out / "result.json").write_text(json.dumps(result, indent=1))
        trace = {"near": self.near.trace, "far": self.far.trace}
        (out / "trace.json").write_text(json.dumps(trace))


async def normal(bench):
    case = bench.case
    await bench.power_up()
    cycles = await bench.train()
    bench.checks.add("training_settles", cycles is not None, f"{cycles} words")
    if bench.expect_lock(bench.near) & bench.expect_lock(bench.far):
        lock_word = next((row["word"] for row in bench.leader.trace if row["state"] == lh.LOCK), None)
        start_word = next((row["word"] for row in bench.leader.trace if row["state"] != 0), None)
        if lock_word is not None and start_word is not None:
            bench.figures["training_cycles"] = lock_word - start_word
            bench.figures["training_time_us"] = round((lock_word - start_word) * lh.WORD_NS / 1e3, 3)
        bench.check_codes(bench.near, case.get("near_skew_ps", 0.0), case.get("near_echo_phase", 0.0))
        bench.check_codes(bench.far, case.get("far_skew_ps", 0.0), case.get("far_echo_phase", 0.0))
        for end in (bench.near, bench.far):
            bench.figures[f"{end.name}_slew_flag"] = end.status()["slew_flag"]
            bench.figures[f"{end.name}_echo_lag"] = end.status()["echo_lag"]
        await bench.check_registers(bench.near)
        await bench.check_registers(bench.far)


async def calibration_fails(bench):
    await bench.power_up()
    await bench.train()
    bench.expect_fail(bench.near, bench.case["cause"])


async def silent_partner(bench):
    bench.far.silenced = True
    await bench.power_up()
    await bench.train()
    bench.expect_fail(bench.near, 3)


async def no_answer(bench):
    await bench.power_up()
    await bench.train()
    bench.expect_fail(bench.near, 4)
    bench.checks.add("far_never_started", bench.far.status()["phase"] == 0,
                     f"far end phase {bench.far.status()['phase']}")


async def late_prbs(bench):
    """The far driver starts its PRBS long after it has acknowledged. Both ends must still lock,
    with the near codes centred, because a partner that comes up late is no calibration failure."""
    case = bench.case
    bench.far.late_words = case["late_words"]
    await bench.power_up()
    cycles = await bench.train()
    bench.checks.add("training_settles", cycles is not None, f"{cycles} words")
    if bench.expect_lock(bench.near) & bench.expect_lock(bench.far):
        bench.check_codes(bench.near, case.get("near_skew_ps", 0.0), case.get("near_echo_phase", 0.0))


async def eye_at_end(bench):
    case = bench.case
    await bench.power_up()
    await bench.train()
    if bench.expect_lock(bench.near):
        bench.check_codes(bench.near, case["near_skew_ps"], case.get("near_echo_phase", 0.0))
        link = bench.near.link
        running = [dsk for dsk in range(128) if link.clock_runs(dsk)]
        end = running[0] if case["eye_end"] == "low" else running[-1]
        touches = lh.pass_map(link, bench.near.read_codes(), case["near_skew_ps"],
                              case.get("near_echo_phase", 0.0), [end])[0]
        bench.checks.add("eye_touches_the_end", touches, f"model verdict at code {end}, the {case['eye_end']} end")


async def receive_clock_stops(bench):
    """The near end's receive word clock stops in the middle of its deskew sweep."""
    await bench.power_up()
    near = bench.near

    async def stopper():
        while True:
            await lh.words(near, 1)
            status = near.status()
            if status["phase"] == 3 and status["state"] == 3 and near.codes.get("dsk", 0) >= 24:
                near.stop_receive = True
                return

    cocotb.start_soon(stopper())
    await bench.train()
    bench.expect_fail(near, 6)
    bench.checks.add("receive_clock_stopped", near.clock_stopped_words > 0,
                     f"{near.clock_stopped_words} words without the receive clock")


async def reset_mid_training(bench):
    """One end is reset in phase 3; both ends must then train again to lock."""
    await bench.power_up()
    victim = bench.far if bench.case["victim"] == "far" else bench.near
    leader = bench.leader
    begin = leader.words
    await lh.start(leader)
    for _ in range(TRAINING_LIMIT):
        await lh.words(leader, 1)
        if leader.status()["phase"] == 3 and leader.status()["state"] == 3:
            break
    await lh.words(leader, 60)
    bench.figures["reset_at_word"] = leader.words - begin
    await lh.reset(victim)
    if victim is leader:
        await lh.words(leader, 24)
        await lh.start(leader)
    settled = await lh.wait_settled(leader, TRAINING_LIMIT)
    bench.checks.add("training_settles_after_reset", settled is not None, f"{settled} words")
    await lh.words(leader, 40)
    bench.expect_lock(bench.near)
    bench.expect_lock(bench.far)


async def train(bench):
    """Training alone, for the lane: the near end's codes and the training time."""
    await bench.power_up()
    cycles = await bench.train()
    bench.checks.add("training_settles", cycles is not None, f"{cycles} words")
    if bench.expect_lock(bench.near) & bench.expect_lock(bench.far):
        lock_word = next((row["word"] for row in bench.leader.trace if row["state"] == lh.LOCK), None)
        start_word = next((row["word"] for row in bench.leader.trace if row["state"] != 0), None)
        bench.figures["training_cycles"] = lock_word - start_word
        bench.figures["training_time_us"] = round((lock_word - start_word) * lh.WORD_NS / 1e3, 3)
    bench.figures.update({f"code_{name}": value for name, value in bench.near.read_codes().items()})
    bench.figures["near_state"] = lh.STATE_NAMES.get(bench.near.status()["state"])
    bench.figures["near_cause"] = lh.CAUSES.get(bench.near.status()["cause"])
    bench.figures["near_echo_lag"] = bench.near.status()["echo_lag"]


CASES = {
    "train": train,
    "normal": normal,
    "calibration_fails": calibration_fails,
    "silent_partner": silent_partner,
    "no_answer": no_answer,
    "late_prbs": late_prbs,
    "eye_at_end": eye_at_end,
    "receive_clock_stops": receive_clock_stops,
    "reset_mid_training": reset_mid_training,
}


@cocotb.test()
async def run_case(dut):
    case = lh.config()
    bench = Bench(dut, case)
    try:
        await CASES[case["kind"]](bench)
    except Exception as error:  # a crash of the case is a failed check, and the traces are still written
        bench.checks.add("case_completes", False, traceback.format_exc(limit=4))
        raise error
    finally:
        bench.finish()
    assert bench.checks.failures == 0, [item for item in bench.checks.items if not item["ok"]]
