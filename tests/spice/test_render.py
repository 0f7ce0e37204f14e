from pathlib import Path

import pytest

from efset.errors import BadInput
from efset.spice import render

CASES = Path(__file__).resolve().parents[1] / "cases" / "render"


def test_fields_and_nested_blocks():
    deck = render.render("batch", CASES, count=2, models="/kit/models.spice", stop="2n",
                         copies=[{"prefix": "a", "cell": "inv", "probes": [{"node": "a1"}, {"node": "a2"}]},
                                 {"prefix": "b", "cell": "nand", "probes": []}])
    assert deck == ("* batch of 2 copies\n.include /kit/models.spice\nxa a y inv\n.probe v(a1)\n.probe v(a2)\nxb a y nand\n"
                    ".tran 1p 2n\n.end\n")


def test_empty_block_list_removes_its_line():
    deck = render.render("batch", CASES, count=0, models="m", stop="1n", copies=[])
    assert deck == "* batch of 0 copies\n.include m\n.tran 1p 1n\n.end\n"


def test_missing_field_names_template_and_field():
    with pytest.raises(BadInput, match=r"batch.sp: field stop has no value"):
        render.render("batch", CASES, count=0, models="m", copies=[])


def test_missing_field_inside_a_block_names_the_block():
    with pytest.raises(BadInput, match=r"block copies: field cell has no value"):
        render.render("batch", CASES, count=1, models="m", stop="1n", copies=[{"prefix": "a", "probes": []}])


def test_block_row_that_is_not_a_dict_fails():
    with pytest.raises(BadInput, match=r"block copies wants a dict"):
        render.render("batch", CASES, count=1, models="m", stop="1n", copies=["xa a y inv"])


def test_unclosed_block_and_missing_template_fail():
    with pytest.raises(BadInput, match=r"open_block.sp: a block is not closed"):
        render.template("open_block", CASES)
    with pytest.raises(BadInput, match=r"nodeck.sp not found"):
        render.template("nodeck", CASES)


def test_one_block_alone():
    assert render.block("batch", "probes", CASES, node="y") == ".probe v(y)"
    with pytest.raises(BadInput, match=r"batch.sp: no block nonblock"):
        render.block("batch", "nonblock", CASES)


def test_fields_may_bear_the_names_of_the_parameters(tmp_path):
    (tmp_path / "named.sp").write_text("* ${name} ${folder} ${part}\n.end\n")
    assert render.render("named", tmp_path, name="a", folder="b", part="c") == "* a b c\n.end\n"


def test_a_doubled_dollar_is_one_dollar(tmp_path):
    (tmp_path / "dollar.sp").write_text("* cost $$5\n* ${item} $$\n.end\n")
    assert render.render("dollar", tmp_path, item="x") == "* cost $5\n* x $\n.end\n"


def test_a_lone_dollar_fails_naming_the_line(tmp_path):
    (tmp_path / "stray.sp").write_text("* cost $ 5\n.end\n")
    with pytest.raises(BadInput, match=r"stray.sp: a '\$' that starts no field in '\* cost \$ 5'"):
        render.render("stray", tmp_path)


def test_filler_of_a_one_line_block():
    fill = render.filler("batch", "probes", CASES)
    assert fill(node="y") == render.block("batch", "probes", CASES, node="y") == ".probe v(y)"
    with pytest.raises(BadInput, match=r"block probes: field node has no value"):
        fill(other="y")
    with pytest.raises(BadInput, match=r"block copies is not one line"):
        render.filler("batch", "copies", CASES)
