import pytest

from benches import bandwidth_corners as corners


def write_run(folder, bandwidths, margins, ratio=1.2, failure=None):
    folder.mkdir(parents=True)
    rows = ["point,band,vctrl_v,ko_mhz_v,cvar_pf,icp_ua,pump_gain_ua,bandwidth_mhz,phase_margin_deg"]
    rows += [f"p{index},5,0.6,450,0.45,200,240,{bandwidth},{margin}" for index, (bandwidth, margin) in enumerate(zip(bandwidths, margins))]
    (folder / "lock_points.csv").write_text("\n".join(rows) + "\n")
    log = f"icp_static_ua = 200.00\npump_gain_ratio = {ratio}\n"
    if failure:
        log += f"model bench failed: {failure}; see somewhere/command.log\n"
    (folder / "command.log").write_text(log)
    return folder


def test_point_reads_every_lock_point(tmp_path):
    point = corners.read_point(write_run(tmp_path / "run", [3.9, 5.2, 4.4], [57.0, 53.5, 55.0], 1.367), "slow", 1.14, 125, 200)
    assert point.bandwidths == (3.9, 5.2, 4.4) and point.margins == (57.0, 53.5, 55.0)
    assert point.gain_ratio == pytest.approx(1.367)
    assert point.met() and point.note == ""


@pytest.mark.parametrize("bandwidths, margins", [
    ([3.9, 5.6], [57.0, 53.0]),  # above the row
    ([2.95, 4.0], [57.0, 53.0]),  # below the row
    ([3.9, 5.2], [49.9, 53.0]),  # phase margin under 50 deg
])
def test_point_outside_the_row_is_missed(tmp_path, bandwidths, margins):
    point = corners.read_point(write_run(tmp_path / "run", bandwidths, margins), "fast", 1.26, 125, 200)
    assert not point.met()


def test_failure_after_the_lock_points_is_noted(tmp_path):
    point = corners.read_point(write_run(tmp_path / "run", [3.9], [56.0], failure="the frequency moves"), "slow", 1.14, -40, 200)
    assert point.met() and point.note == "failed after its lock points: the frequency moves"


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.read_point(tmp_path / "absent", "slow", 1.14, 125, 200)
    folder = write_run(tmp_path / "garbled", [3.9], [56.0])
    (folder / "lock_points.csv").write_text("point,band\np0,5\n")
    with pytest.raises(corners.CornerError):
        corners.read_point(folder, "slow", 1.14, 125, 200)
    folder = write_run(tmp_path / "unprinted", [3.9], [56.0])
    (folder / "command.log").write_text("icp_static_ua = 200.00\n")
    with pytest.raises(corners.CornerError):
        corners.read_point(folder, "slow", 1.14, 125, 200)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_name_their_points_in_either_order(tmp_path, order):
    found = [corners.read_point(write_run(tmp_path / "a", [3.2, 5.4], [52.0, 55.0]), "fast", 1.26, 125, 200),
             corners.read_point(write_run(tmp_path / "b", [3.5, 5.1], [50.5, 56.0]), "slow", 1.14, 125, 193.75)][::order]
    (least, low), (most, high), (margin, worst) = corners.extremes(found)
    assert (least, most, margin) == (3.2, 5.4, 50.5)
    assert (low.corner, high.corner, worst.corner) == ("fast", "fast", "slow")


def test_folder_names_follow_the_sweep():
    assert corners.folder_name("slow", 1.14, -40, 193.75) == "slow_fref_mhz_193.75_temp_-40.0_vdd_1.14"
    assert corners.folder_name("fast", 1.26, 125, 200) == "fast_fref_mhz_200.0_temp_125.0_vdd_1.26"
