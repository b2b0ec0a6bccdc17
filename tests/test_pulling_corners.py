# Steady pulling with a 2.0 pF board at the corners of benches/pulling_corners.toml

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import crossings  # noqa: E402
from test_benches import bench_deck, real_netlist  # noqa: E402

CORNERS = ROOT / "benches" / "pulling_corners.toml"
BOARD = "2p"
# Run three steady points here, at the supply where each corner pulls most.
# Each point costs minutes, and CI must end within the hour on two cores, so
# `make pulling-corners` runs the whole file at both supplies.
IN_TESTS = (("ss_room_res_wcs_cap_wcs", "0.75"), ("ss_hot_res_wcs_cap_wcs", "0.75"), ("tt_hot", "0.75"))
RESULTS = {}


def rows():
    """Return the specification's pulling row, run at the 2.0 pF board."""
    return crossings.at_board(crossings.read_rows(names=("pulling",)), BOARD)


def results():
    """Run the steady bench once at every point of IN_TESTS, return {(corner, supply): Result}."""
    if RESULTS:
        return RESULTS

    # Netlist the cell and the bench, then run the chosen points only
    netlist = real_netlist()
    bench_deck("steady")
    found = crossings.read_crossings(CORNERS)
    pulling = rows()
    jobs = [job for job in crossings.plan({name: found[name] for name, _ in IN_TESTS}, pulling)
            if (job.crossing, job.supply) in IN_TESTS]
    assert len(jobs) == len(IN_TESTS), jobs
    problems = crossings.check_inputs(netlist, ["steady"])
    assert not problems, problems
    for result in crossings.run_all(jobs, pulling, CORNERS, netlist, crossings.MOST_WORKERS):
        RESULTS[(result.job.crossing, result.job.supply)] = result
    return RESULTS


def check(corner, supply):
    result = results()[(corner, supply)]
    value = "no value" if result.value is None else f"{result.value:.3f} ppm"
    print(f"    pull_ppm {value} at {corner} {supply} V, board {BOARD}: {result.status} {result.note}".rstrip())
    assert result.status == "met", f"pull_ppm {value} at {corner} {supply} V ({result.status}) {result.note}"


def test_the_corners_file_holds_the_hot_slow_and_typical_corners():
    found = crossings.read_crossings(CORNERS)

    def has(name, process, temp, res, cap, esr, supplies=(0.75, 1.0)):
        corner = found[name]
        assert (corner["process"], corner["temp"], corner["res"], corner["cap"]) == (process, temp, res, cap), name
        assert corner["params"]["xtal_esr"] == esr and list(supplies) == corner["supplies"], name

    has("ss_room_res_wcs_cap_wcs", "ss", 27, "wcs", "wcs", 70e3)
    has("ss_hot_res_wcs_cap_wcs", "ss", 85, "wcs", "wcs", 70e3)
    has("tt_hot", "tt", 85, "typ", "typ", 50e3)
    has("ss_hot_res_wcs_cap_wcs_esr50k", "ss", 85, "wcs", "wcs", 50e3, (1.0,))
    has("ff_hot_res_wcs_cap_wcs", "ff", 85, "wcs", "wcs", 50e3)
    has("ff_cold_res_wcs_cap_wcs", "ff", -40, "wcs", "wcs", 50e3)
    assert rows()[0].low == -20 and rows()[0].high == 20 and rows()[0].boards == (BOARD,)


def test_pulling_holds_at_ss_27c_res_cap_wcs_075v():
    check("ss_room_res_wcs_cap_wcs", "0.75")


def test_pulling_holds_at_ss_85c_res_cap_wcs_075v():
    check("ss_hot_res_wcs_cap_wcs", "0.75")


def test_pulling_holds_at_tt_85c_075v():
    check("tt_hot", "0.75")
