"""The pass array's serpentine sizing in the layout generator, run in tclsh."""

import subprocess
from pathlib import Path

import pytest

LIBRARY = Path("layout/library/place_route.tcl").resolve()


def serpentine_size(squares, width, height, folder, space=0.8):
    script = folder / "size.tcl"
    script.write_text(f"source {LIBRARY}\nputs [pr::serpentine_size {squares} {width} {height} {space}]\n")
    # tclsh stops with a non-zero exit on an error only when it runs a file.
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    runs, w = result.stdout.split()
    return int(runs), float(w)


def drawn_squares(runs, w, width, space):
    return runs * (width - w) / w + (runs - 1) * space / w


def test_the_serpentine_holds_its_squares_in_its_room(tmp_path):
    runs, w = serpentine_size(54.5, 12.4, 40.0, folder=tmp_path)
    assert runs % 2 == 0
    assert drawn_squares(runs, w, 12.4, 0.8) == pytest.approx(54.5, rel=1e-9)
    assert runs * w + (runs - 1) * 0.8 <= 40.0


def test_a_hand_sized_serpentine(tmp_path):
    # Sixteen runs of 1.70 um across 12.4 um with 0.8 um spaces give 108 squares in 39.2 um,
    # and eighteen runs of 1.88 um would need 47.4 um.
    runs, w = serpentine_size(108.0, 12.4, 47.0, folder=tmp_path)
    assert (runs, round(w, 2)) == (16, 1.70)


def test_more_room_gives_wider_runs(tmp_path):
    _, narrow = serpentine_size(54.5, 12.4, 12.0, folder=tmp_path)
    _, wide = serpentine_size(54.5, 12.4, 40.0, folder=tmp_path)
    assert wide > narrow


def test_a_serpentine_that_cannot_fit_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no serpentine"):
        serpentine_size(500.0, 12.4, 5.0, folder=tmp_path)
