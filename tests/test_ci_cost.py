import re
import tomllib


def test_ci_cost_times_every_bench_of_the_sign_off(root):
    recipe = (root / "Makefile").read_text().split("\nci-cost:", 1)[1].split("\n\n", 1)[0]
    timed = re.search(r"for bench in ([\w ]+); do", recipe).group(1).split()
    benches = [bench["name"] for bench in tomllib.loads((root / "signoff" / "porbod.toml").read_text())["bench"]]
    assert sorted(timed) == sorted(benches)
    assert "signoff run signoff/ldo.toml" in recipe
    for item in ("all", "test"):
        assert f"--no-print-directory {item}" in recipe
