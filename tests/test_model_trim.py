# Model trim bench figure tests

import pytest

from benches import model_trim, records
from lna.trim import DEFAULT_CODES, find_code

ONE_SIGN = [0.38, 0.383, 0.386]
CROSSING = [2e-3, 0.3e-3, -1.5e-3]


@pytest.mark.parametrize("g3, code, failed", [(ONE_SIGN, 31, 1), (CROSSING, 17, 0)])
def test_trim_figures(capsys, g3, code, failed):
    model_trim.print_trim(find_code(DEFAULT_CODES, g3))
    printed = records.figures_of(capsys.readouterr().out, "model trim")
    print(f"trim figures for G3 {g3} at codes {DEFAULT_CODES}: {printed}")
    assert printed["trim_code"] == code
    assert printed["trim_clipped"] == failed
    assert printed["trim_failed"] == failed
    assert [printed[f"g3_code{fit}"] for fit in DEFAULT_CODES] == pytest.approx(g3, rel=1e-5)


@pytest.mark.parametrize("one_sign", [None, "nominal", "m1", "out"])
def test_zero_shifts(capsys, monkeypatch, one_sign):
    # Move the crossing by 1 code for M1 and by 4 codes for the output stage
    crossings = {None: 16, "m1": 17, "out": 20}

    def sweep(variant):
        if one_sign == (variant or "nominal"):
            return ONE_SIGN
        return [1e-4 * (crossings[variant] - code) for code in DEFAULT_CODES]

    monkeypatch.setattr(model_trim, "trim_code",
                        lambda sample, codes, variant: (find_code(codes, sweep(variant)), {}))
    model_trim.print_shifts(None, find_code(DEFAULT_CODES, sweep(None)))
    captured = capsys.readouterr()
    printed = records.figures_of(captured.out, "model trim")
    print(f"zero shifts with G3 of one sign at {one_sign or 'no sweep'}: {printed}")
    if one_sign is None:
        assert printed["m1_shift_codes"] == pytest.approx(1)
        assert printed["out_shift_codes"] == pytest.approx(4)
        assert printed["null_follows_m1"] == pytest.approx(0.25)
    else:
        assert "null_follows_m1" not in printed
        assert "one sign at every fit code" in captured.err
    if one_sign == "out":
        assert printed["m1_shift_codes"] == pytest.approx(1)
