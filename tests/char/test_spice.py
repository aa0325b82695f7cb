"""The ngspice instance refuses to read a deck without the kit's compatibility mode"""

import pytest

from char import spice


@pytest.fixture
def instance():
    # Leave the process's one ngspice library with the mode unset, as the other tests find it
    made = spice.Ngspice()
    yield made
    made.command("unset ngbehavior")


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* one resistor\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    return path


def test_batch_run_sets_the_kit_mode():
    assert spice.BATCH == ("ngspice", "-D", "ngbehavior=hsa", "-b")


def test_instance_in_the_kit_mode_reads_the_deck(instance, deck):
    instance.set_kit_mode()
    assert instance.mode() == "hsa"
    instance.source(deck)
    instance.command("op")
    assert instance.vector("v1#branch")[0] == pytest.approx(-1e-3)


@pytest.mark.parametrize("setting, message", [
    ("unset ngbehavior", "ngbehavior unset, not the kit's hsa"),
    ("set ngbehavior=ps", "ngbehavior ps, not the kit's hsa"),
])
def test_instance_without_the_kit_mode_is_refused(instance, deck, setting, message):
    instance.command(setting)
    with pytest.raises(spice.SpiceError, match=message):
        instance.source(deck)
