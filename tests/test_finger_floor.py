from galder import template


def widths_with_largest_finger(monkeypatch, largest):
    # the template's rows are far wider than the floor, so their largest finger is set here
    monkeypatch.setattr(template, "largest_finger", lambda kind, implanted: largest)
    return template.drawable_widths("n", False)


def test_largest_finger_at_the_width_floor_gives_that_one_width(monkeypatch):
    floor = template.load().rule["width_floor"]
    assert widths_with_largest_finger(monkeypatch, floor) == [(floor, floor)]


def test_largest_finger_under_the_width_floor_gives_no_width(monkeypatch):
    floor = template.load().rule["width_floor"]
    assert widths_with_largest_finger(monkeypatch, floor - template.load().rule["grid"]) == []
