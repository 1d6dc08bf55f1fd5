import subprocess

import pytest

DECK = """fold code pins
.include {root}/benches/bench_sources.inc
vcore vcore 0 1.2
xcode vcore 0 code0 code1 code2 code3 default_code
rload0 code0 0 1meg
rload1 code1 0 1meg
rload2 code2 0 1meg
rload3 code3 0 1meg
.control
op
print v(code0) v(code1) v(code2) v(code3)
.endc
.param fold_code={code}
.end
"""


@pytest.mark.parametrize("code", range(16))
def test_fold_code_pins(code, tmp_path):
    # the run's own fold_code comes after the include, as a sign-off run appends it
    root = __file__.rsplit("/tests/", 1)[0]
    deck = tmp_path / "code.sp"
    deck.write_text(DECK.format(root=root, code=code))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    levels = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].startswith("v(code") and fields[1] == "=":
            levels[int(fields[0][6])] = float(fields[2])
    assert sorted(levels) == [0, 1, 2, 3], done.stdout + done.stderr
    for bit, level in levels.items():
        expected = 1.2 * ((code >> bit) & 1) * 1e6 / (1e6 + 1e3)
        assert level == pytest.approx(expected, abs=1e-3)
