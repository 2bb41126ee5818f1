# =====================================================================================================
# phase_post.py: phase-error figures of the behavioural loop bench
# =====================================================================================================
import os
from pathlib import Path

from benches import phase, record


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    v = phase.read_raw(run / "loop_behav.raw")
    for key in ("ref", "fb"):
        if key not in v:
            raise ValueError(f"{run / 'loop_behav.raw'}: no vector {key}")
    tf, err = phase.phase_errors(v["time"], v["ref"], v["fb"], vdd / 2)
    (run / "phase_error.csv").write_text("t_s,err_s\n" + "".join(f"{a:.6e},{b:.6e}\n" for a, b in zip(tf, err)))
    for name, value in phase.figures(tf, err).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    record.main(main, "phase_post (bench loop_behav)", (ValueError,), record=False)
