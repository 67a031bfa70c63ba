"""Bench deck reading tests"""

import pytest

from baymem import decks


def test_values_with_scale_factors_and_expressions():
    print("decks: numbers with scale factors and braced expressions")
    params = decks.parameters(".param t0=1u frame=10u\n.param read={t0+frame+250n} big=2meg small=3m\n")
    assert params == pytest.approx({"t0": 1e-6, "frame": 1e-5, "read": 11.25e-6, "big": 2e6, "small": 3e-3})


def test_given_value_replaces_the_deck_value():
    params = decks.parameters(".param order=0\n.param start={1u+order*10u}\n", order=1)
    assert params["start"] == pytest.approx(11e-6)


@pytest.mark.parametrize("line", [".param late={early+1u}", ".param broken={1u+}", ".param call={__import__('os')}"])
def test_unreadable_expression_fails(line):
    print(f"decks: refused {line}")
    with pytest.raises(decks.DeckError, match="cannot evaluate"):
        decks.parameters(line)


def test_includes_are_put_in_place(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "frame.inc").write_text(".param t0=1u\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Deck\n.include $ROOT/benches/frame.inc\n.param end={t0+2u}\n.end\n")
    params = decks.parameters(decks.text_with_includes(deck, root=tmp_path))
    assert params["end"] == pytest.approx(3e-6)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Deck\n.include $ROOT/benches/absent.inc\n.end\n")
    with pytest.raises(decks.DeckError, match="absent.inc is missing"):
        decks.text_with_includes(deck, root=tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="is missing"):
        decks.text_with_includes(tmp_path / "absent.sp")
