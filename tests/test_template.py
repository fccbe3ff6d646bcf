from dataclasses import FrozenInstanceError

import pytest

from galder.template import load


def test_the_shared_template_cannot_be_rebound():
    # load() hands every caller one cached Template, so none may swap its values for the others
    with pytest.raises(FrozenInstanceError):
        load().values = {}
