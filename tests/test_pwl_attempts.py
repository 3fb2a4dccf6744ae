"""The recorded PWL sizing attempts (belay.sim.pwl_attempts): every attempt is a legal sizing of the
generator, the committed page is rendered from the committed
results, and a bad seed count is named."""
import json

import pytest

from belay import design as dsg
from belay.cells import pwl
from belay.errors import BelayError
from belay.sim import pwl_attempts as pa


def test_every_attempt_is_a_legal_sizing_and_one_is_the_design():
    names = [a[0] for a in pa.ATTEMPTS]
    assert len(names) == len(set(names)) >= 3
    for name, what, changes in pa.ATTEMPTS:
        assert pa.sizing(changes).check(), name
    assert pa.sizing({}) == pwl.PwlSizing()


def test_the_page_is_rendered_from_the_committed_results():
    res = json.loads(pa.RESULTS.read_text())
    assert [a["name"] for a in res["attempts"]] == [a[0] for a in pa.ATTEMPTS]
    assert pa.DOC.read_text() == pa.render(res, dsg.load())


@pytest.mark.parametrize("seeds", [1, 0, True])
def test_too_few_seeds_are_named(seeds, tmp_path):
    with pytest.raises(BelayError, match=f"seeds={seeds!r}"):
        pa.run(seeds, 1, tmp_path)
