import re

import pytest

from islotune import render

from benchrun import bench_points, bounded, check_limit, direct_run, simulate

# Steps start at a hundredth of tstep and double until they reach tstep (1 ns), so tran 1n 100n writes
# the point at 0, seven points up to 0.64 ns, 99 points from 1.28 ns to 99.28 ns and the one at 100 ns.
DIVIDER = "vsupply in 0 1\nrtop in out 1k\nrbottom out 0 1k"
NEEDED = 1 + 7 + 99 + 1
NEEDED_200 = 1 + 7 + 199 + 1   # tran 1n 200n


# COUNT LIMIT OF A SMALL DECK
def test_a_transient_that_needs_exactly_its_limit_runs(tmp_path):
    values = direct_run(tmp_path, "divider", "tt", DIVIDER, [("tran 1n 100n", {"count": "length(time)"})],
                        points=NEEDED)
    assert values["count"] == NEEDED


def test_a_transient_one_point_past_its_limit_fails_and_names_the_limit(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=rf"divider_tt\.sp at its count limit: a transient may write "
                                                    rf"{NEEDED - 1} time points \(stop after {NEEDED}\)"):
        direct_run(tmp_path, "divider", "tt", DIVIDER, [("tran 1n 100n", {"count": "length(time)"})],
                   points=NEEDED - 1)


@pytest.mark.parametrize("points, passes", [(NEEDED_200, True), (NEEDED_200 - 1, False)])
def test_a_transient_after_reset_is_held_to_the_limit(tmp_path, points, passes):
    """ngspice's reset deletes every breakpoint, so the limit must be set again for the second run."""
    analyses = [("tran 1n 100n", {"first": "length(time)"}), ("reset\ntran 1n 200n", {"second": "length(time)"})]
    if passes:
        assert direct_run(tmp_path, "reset", "tt", DIVIDER, analyses, points=points) == {"first": NEEDED,
                                                                                        "second": NEEDED_200}
    else:
        with pytest.raises(pytest.fail.Exception, match=f"may write {points} time points"):
            direct_run(tmp_path, "reset", "tt", DIVIDER, analyses, points=points)


# RENDERED BENCHES
def test_a_bench_may_write_ten_times_its_estimate(sized_reference):
    """The reset bench runs 22350 ns: three fine windows of 270 ns at 1 ns, and 21540 ns at 22350 / 50 ns."""
    bench = render.bench("reset", *sized_reference)
    assert bench_points(bench) == 10 * round(3 * 270 + 21540 / 447)


def test_each_resume_meets_a_breakpoint_and_each_reset_sets_them_again(sized_reference):
    """Each of the reset bench's two runs has six segments, so five resumes, and the second follows a reset."""
    deck = bounded(render.bench("reset", *sized_reference), 100)
    control = deck.rpartition("\n.control\n")[2]
    stops = [f"stop after {number}" for number in range(101, 112)]
    assert control.count("\nresume\n") == 10
    assert re.findall(r"(?m)^stop after \d+$", control) == stops + stops
    assert "\nreset\n" + "\n".join(stops) + "\n" in control


def test_a_bench_stopped_short_of_its_estimate_fails(tmp_path, sized_reference):
    """No step is longer than its segment allows, so each run writes at least the title's estimate of 858."""
    with pytest.raises(pytest.fail.Exception, match=r"reset/run\.sp at its count limit: a transient may write 857 "):
        simulate(tmp_path / "reset", *sized_reference, "reset", points=857)


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("title", ["* a bench with no estimate", "* about 10 points\n* about 20 points"])
def test_a_bench_without_a_single_estimate_is_refused(title):
    with pytest.raises(AssertionError, match="estimates of its points"):
        bench_points(f"{title}\nr1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n")


def test_a_deck_without_a_control_section_is_refused():
    with pytest.raises(AssertionError, match="no .control section"):
        bounded("* no control\nr1 a 0 1\n.tran 1n 10n\n.end\n", 100)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1.05e-07, timestep = 5.2e-19",
                                  "simulation aborted"])
def test_a_run_that_ngspice_gives_up_fails_with_its_line(tmp_path, line):
    with pytest.raises(pytest.fail.Exception, match=f"gave up on .*run.sp: {re.escape(line)}"):
        check_limit(f"No. of Data Rows : 151\n{line}\n", tmp_path / "run.sp", 100)
