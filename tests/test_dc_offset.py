import pytest

from bidbranch import dc_offset


def test_dc_offset_is_the_mean_error_of_distinct_inputs(tmp_path):
    lines = ["conversion at 0.376 us: input  -485.30 LSB, A 0 B 0, output  -485.35 LSB, error -0.50 LSB, model 0 LSB",
             "conversion at 1.376 us: input  -485.30 LSB, A 0 B 0, output  -485.35 LSB, error -0.50 LSB, model 0 LSB",
             "conversion at 2.376 us: input   61.20 LSB, A 0 B 0, output  61.12 LSB, error +1.50 LSB, model 0 LSB"]
    for name, shift in (("typ", 0.0), ("typ_sample_1", 1.0), ("typ_sample_2", -1.0)):
        folder = tmp_path / "spec" / "dc" / name
        folder.mkdir(parents=True)
        text = "\n".join(line.replace("error -0.50", f"error {-0.5 + shift:+.2f}").replace("error +1.50", f"error {1.5 + shift:+.2f}")
                         for line in lines)
        (folder / "post.log").write_text(text + "\n")
    (tmp_path / "spec" / "dc" / "typ_sample_3").mkdir()
    (tmp_path / "spec" / "dc" / "typ_sample_3" / "post.log").write_text("error: the deck wrote no data\n")
    runs, empty = dc_offset.read_runs(tmp_path)
    assert empty == ["typ_sample_3"] and 3 not in runs["typ"]
    assert runs["typ"][0] == pytest.approx((0.5, 1.5, 2))
    assert runs["typ"][1][0] == pytest.approx(1.5) and runs["typ"][2][0] == pytest.approx(-0.5)
    sigma, three = dc_offset.spread([1.5, -0.5])
    assert sigma == pytest.approx(2 ** 0.5) and three == pytest.approx(3 * 2 ** 0.5)
