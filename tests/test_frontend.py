import pytest

from nosphase import frontend


def test_chains_sit_on_the_named_rail():
    text = frontend.chains("vdrv_rail")
    assert text.count("vdrv_rail") == 5
    for chain in ("xdrive_p", "xdrive_n", "xref_p", "xref_n"):
        line = next(line for line in text.splitlines() if line.startswith(chain))
        assert line.split()[3] == "vdrv_rail"
    assert "xbridge drv_o drvb_o VCMI cp_p cp_n bridge" in text


@pytest.mark.parametrize("rail", ["", "two words", "rail\n"])
def test_a_rail_net_must_be_one_word(rail):
    with pytest.raises(ValueError):
        frontend.chains(rail)
