import pytest

from galder.verify.pending import PendingError, judge, rows


def listing(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_skip_comments_and_blanks(tmp_path):
    path = listing(tmp_path, "# open items\n\nplan:a:b   two words\n")
    assert rows(path) == {"plan:a:b": "two words"}


def test_row_absent_and_met(tmp_path):
    assert judge("plan:a:b", True, "3 of 3", listing(tmp_path, "")) is None


def test_row_absent_and_unmet(tmp_path):
    assert judge("plan:a:b", False, "2 of 3", listing(tmp_path, "")) == (
        f"2 of 3 is short of the bar, and {tmp_path / 'pending'} has no row plan:a:b")


def test_row_present_and_met(tmp_path):
    assert "remove the row" in judge("plan:a:b", True, "3 of 3", listing(tmp_path, "plan:a:b 2 of 3 so far\n"))


def test_row_present_and_unmet(tmp_path):
    assert judge("plan:a:b", False, "2 of 3", listing(tmp_path, "plan:a:b 2 of 3 so far\n")) is None


def test_row_states_another_figure(tmp_path):
    message = judge("plan:a:b", False, "2 of 3", listing(tmp_path, "plan:a:b 1 of 3 so far\n"))
    assert "does not state the figure reached, 2 of 3" in message


def test_other_rows_do_not_count(tmp_path):
    assert "has no row plan:a:b" in judge("plan:a:b", False, "2 of 3", listing(tmp_path, "plan:a:c 2 of 3\n"))


@pytest.mark.parametrize("line", ["plan:a:b", "planab a reason"])
def test_garbled_row(tmp_path, line):
    with pytest.raises(PendingError, match=":2: a row is KEY and a reason"):
        rows(listing(tmp_path, f"# open items\n{line}\n"))


def test_missing_file(tmp_path):
    with pytest.raises(PendingError, match="the pending list is missing"):
        judge("plan:a:b", True, "3 of 3", tmp_path / "pending")
