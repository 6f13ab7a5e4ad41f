import math
from pathlib import Path

import pytest

from jeweller.spice import Deck, RunError, cache_key, parse_output, reached_files, run

WRAPPER = """* model wrapper
.lib tt
.include 'tt/params.spi'
.include {shared}
.endl tt

.lib ff
.include ff/params.spi
.endl ff
"""


@pytest.fixture
def models(tmp_path):
    """A model wrapper whose tt section reaches a relative include, a nested one and an absolute one."""
    folder = tmp_path / "models"
    (folder / "tt").mkdir(parents=True)
    (folder / "ff").mkdir()
    (tmp_path / "shared").mkdir()
    shared = tmp_path / "shared" / "devices.spi"
    shared.write_text("* devices\n")
    (folder / "tt" / "params.spi").write_text(".include nested.spi\n.param tt_scale=1\n")
    (folder / "tt" / "nested.spi").write_text(".param nested=1\n")
    (folder / "ff" / "params.spi").write_text(".param ff_scale=1\n")
    wrapper = folder / "wrapper.lib"
    wrapper.write_text(WRAPPER.format(shared=shared))
    (tmp_path / "cell.spi").write_text(".subckt cell a y\n.ends\n")
    return tmp_path


def deck_text(root):
    return f"* deck\n.lib {root}/models/wrapper.lib tt\n.include {root}/cell.spi\n.end\n"


# files a deck reaches

def test_reached_files_follow_the_named_section(models):
    assert reached_files(deck_text(models)) == [
        models / "models" / "wrapper.lib",
        models / "models" / "tt" / "params.spi",
        models / "models" / "tt" / "nested.spi",
        models / "shared" / "devices.spi",
        models / "cell.spi",
    ]


def test_reached_files_missing_file_fails(models):
    with pytest.raises(RunError, match="absent.spi"):
        reached_files(deck_text(models) + f".include {models}/absent.spi\n")

    (models / "models" / "tt" / "nested.spi").unlink()
    with pytest.raises(RunError, match="nested.spi"):
        reached_files(deck_text(models))


def test_reached_files_missing_section_fails(models):
    with pytest.raises(RunError, match="ss"):
        reached_files(f".lib {models}/models/wrapper.lib ss\n")


# cache key

def test_cache_key_follows_included_files(models):
    text = deck_text(models)
    key = cache_key(text)
    assert cache_key(text) == key

    # a file of another section is not reached, so it leaves the key alone
    (models / "models" / "ff" / "params.spi").write_text(".param ff_scale=2\n")
    assert cache_key(text) == key

    # a changed parameter two includes down, under an unchanged wrapper, changes the key
    (models / "models" / "tt" / "nested.spi").write_text(".param nested=2\n")
    changed = cache_key(text)
    assert changed != key

    assert cache_key(text.replace("* deck", "* deck 2")) != changed


# output parsing

POINTS = {0: ["delay_first", "transition_first"], 1: ["delay_first", "transition_first"]}


def test_parse_output_complete():
    deck = Deck("parse", "", POINTS)
    out = ("Note: something\n"
           "jeweller point 0 delay_first=1.5e-10 transition_first=2e-10\n"
           "jeweller point 1 delay_first=1.6e-10 transition_first=2.1e-10\n")
    values, failed = parse_output(deck, out)
    assert failed == []
    assert values[1] == {"delay_first": 1.6e-10, "transition_first": 2.1e-10}


def test_parse_output_empty_value_fails_the_point():
    deck = Deck("parse", "", POINTS)
    out = ("jeweller point 0 delay_first= transition_first=2e-10\n"
           "jeweller point 1 delay_first=1.6e-10 transition_first=2.1e-10\n")
    values, failed = parse_output(deck, out)
    assert failed == [0]
    assert list(values) == [1]


def test_parse_output_missing_point_fails():
    deck = Deck("parse", "", POINTS)
    values, failed = parse_output(deck, "jeweller point 0 delay_first=1.5e-10 transition_first=2e-10\n")
    assert failed == [1]
    assert list(values) == [0]


def test_parse_output_garbled_number_raises():
    deck = Deck("parse", "", POINTS, {0: "A-Y at slew 0.1"})
    with pytest.raises(RunError, match="A-Y at slew 0.1"):
        parse_output(deck, "jeweller point 0 delay_first=1.5e-1O transition_first=2e-10\n")


# ngspice runs

RC_DECK = """* jeweller rc test
vin in 0 pwl(0 0 10p 1 10n 1)
r1 in out 1k
c1 out 0 {capacitance}
{extra}
.control
set num_threads=1
tran 10p 5n
meas tran rise trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1
echo "jeweller point 0 rise=$&rise"
.endc
.end
"""


def rc_deck(capacitance="1p", extra=""):
    return Deck("rc", RC_DECK.format(capacitance=capacitance, extra=extra), {0: ["rise"]})


def cache_entries(folder):
    return sorted(Path(folder).rglob("*.json"))


def test_run_simulates_then_serves_the_cache(tmp_path):
    cache, work = tmp_path / "cache", tmp_path / "runs"
    deck = rc_deck()
    first = run(deck, cache, work)
    assert not first.cached
    assert first.failed == []

    # 20 to 80 % of an RC step takes RC ln 4
    assert first.values[0]["rise"] == pytest.approx(1e3 * 1e-12 * math.log(4), rel=0.01, abs=0)
    assert len(cache_entries(cache)) == 1

    second = run(deck, cache, work)
    assert second.cached
    assert second.values == first.values


def test_run_corrupted_cache_entry_fails(tmp_path):
    cache, work = tmp_path / "cache", tmp_path / "runs"
    deck = rc_deck()
    run(deck, cache, work)
    [entry] = cache_entries(cache)
    entry.write_text("{ garbage")
    with pytest.raises(RunError, match="cannot be read"):
        run(deck, cache, work)


def test_run_ngspice_error_fails_and_caches_nothing(tmp_path):
    cache, work = tmp_path / "cache", tmp_path / "runs"
    deck = rc_deck(extra="m1 out in 0 0 nosuchmodel w=1u l=1u")
    with pytest.raises(RunError, match="^rc: ngspice failed"):
        run(deck, cache, work)
    assert cache_entries(cache) == []
