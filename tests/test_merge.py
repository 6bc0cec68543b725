import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "extracted_fingers.spice")


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            found[words[0]] = (words[1:words.index(next(w for w in words if "=" in w)) - 1], params)
    return found


def test_four_fingers_become_one_device():
    found = devices(merge.merge(open(CASE).read()))
    nets, params = found["X0"]
    assert nets == ["c", "b", "a", "vss"]
    assert float(params["w"]) == pytest.approx(8e-6)
    assert params["ng"] == "4"
    # X0 drains into c. X1 and X3 drain into a, so their source sides add to the drain.
    assert float(params["ad"]) == pytest.approx((0.38 + 0.38 + 0.38 + 0.38) * 1e-12)
    assert float(params["as"]) == pytest.approx((0.68 + 0.38 + 0.38 + 0.68) * 1e-12)
    assert float(params["pd"]) == pytest.approx((2.38 + 2.38 + 2.38 + 2.38) * 1e-6)
    assert float(params["ps"]) == pytest.approx((4.68 + 2.38 + 2.38 + 4.68) * 1e-6)


def test_other_gates_lengths_and_elements_stay_apart():
    text = merge.merge(open(CASE).read())
    found = devices(text)
    assert set(found) == {"X0", "X4", "X6", "X7"}
    assert float(found["X4"][1]["w"]) == pytest.approx(4e-6)
    assert found["X6"][1]["l"] == "1u"
    assert "Cw0 a b 2.2323e-16" in text
    assert "Cw1 a vss 5.2219e-16" in text


def test_shorted_dummy_goes():
    assert "X5" not in merge.merge(open(CASE).read())


@pytest.mark.parametrize("bad", [
    "+ w=2u\n.subckt p a\n.ends\n",
    ".subckt p a b\nX0 a b sg13_hv_nmos w=2u l=1u ad=0 as=0 pd=0 ps=0\n.ends\n",
    ".subckt p a b\nX0 a b a b sg13_hv_nmos w=2u l=1u\n.ends\n",
    ".subckt p a b\nX0 a b a b sg13_hv_nmos w=2u l=1u ad=0 as=0 pd=0 ps=0\n",
    ".subckt p a b\nX0 a b a b sg13_hv_nmos w=2u l=1u ad=0 as=0 pd=0 ps=zero\n.ends\n",
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(ValueError):
        merge.merge(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge.main(["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
