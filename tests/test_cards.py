"""Model card generator tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.reader import InputError  # noqa: E402
from model.cards import corner_card  # noqa: E402

CARDS = """* Model cards, written by model/bench.py

.model anslo_code7 anslo_lna
+ gin=0.007
+ tau=1.7e-07

.model anslo_code8 anslo_lna
+ gin=0.008
+ tau=1.8e-07

.model anslo_code9 anslo_lna
+ gin=0.009
"""


def test_card_of_the_default_code():
    card = corner_card(CARDS, "ss_hot")
    assert card == ".model anslo_ss_hot anslo_lna\n+ gin=0.008\n+ tau=1.8e-07\n"


@pytest.mark.parametrize("text", ["", CARDS.replace("anslo_code8", "anslo_code18"),
                                  CARDS.replace("+ gin=0.008\n+ tau=1.8e-07\n", "")])
def test_missing_card_fails(text):
    with pytest.raises(InputError):
        corner_card(text, "tt")
