# ----------------------------------------------------------------------------
# test_session.py : temperature echo, cache key and source hash
# ----------------------------------------------------------------------------

import shutil

import pytest

from uvhat import ngspice
from uvhat.ngspice import Cache, Session, SpiceError


def bare_session(echo_check=True):
    session = object.__new__(Session)
    session.echo_check = echo_check
    return session


def test_missing_temperature_echo_fails():
    with pytest.raises(SpiceError, match="no 'Doing analysis at TEMP'"):
        bare_session()._echo(["stdout Initial Transient Solution"], 125.0)


def test_temperature_echo_just_past_its_limit_fails():
    line = "stdout Doing analysis at TEMP = {} and TNOM = 27.000000"
    assert bare_session()._echo([line.format("125.010000")], 125.0) == pytest.approx(125.01)
    with pytest.raises(SpiceError, match="requested 125.0"):
        bare_session()._echo([line.format("125.011000")], 125.0)
    with pytest.raises(SpiceError):
        bare_session()._echo([line.format("27.000000")], 125.0)


def test_cache_key_covers_every_line(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text("* models\n")
    cache = Cache(tmp_path / "cache", models, "ngspice-45")
    deck = ["* title", "option temp=125.0000", "tran 1e-11 1e-8 0 1e-11"]
    assert cache.key(deck) != cache.key(deck[:1] + ["option temp=27.0000"] + deck[2:])
    assert cache.key(deck) == Cache(tmp_path / "cache", models, "ngspice-45").key(deck)
    assert cache.key(deck) != Cache(tmp_path / "cache", models, "ngspice-44").key(deck)


def test_source_hash_follows_the_measurement_code(tmp_path, monkeypatch):
    package = tmp_path / "uvhat"
    shutil.copytree(ngspice.PACKAGE / "measure", package / "measure")
    shutil.copytree(ngspice.PACKAGE / "decks", package / "decks")
    monkeypatch.setattr(ngspice, "PACKAGE", package)
    before = ngspice.source_hash()
    target = package / "measure" / "waveform.py"
    target.write_text(target.read_text() + "\n# changed\n")
    assert ngspice.source_hash() != before
