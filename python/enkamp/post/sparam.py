"""Figures of the sparam benches: Sdd21, Sdd11 and mu from the deck's wrdata tables."""

from enkamp.post.common import check_op, emit, main, run_dir
from enkamp.sparam import band_figures, merge_sweeps, read_sp, stability_figures


def measure():
    folder = run_dir()
    check_op(folder / "sparam_op.data", "op")

    band = read_sp(folder / "sparam_band.data")
    wide = merge_sweeps(read_sp(folder / "sparam_wide.data"), band)

    for name, value in band_figures(*band).items():
        emit(name, value)
    for name, value in stability_figures(*wide).items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
