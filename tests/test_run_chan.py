import pytest

from thuslope import run_chan


@pytest.mark.parametrize("testmode, data", [(False, "v(sel_ctat)"), (True, "v(sel_test)")])
def test_deck_takes_the_runner_settings(testmode, data):
    config = {"library": {"cells": ["bias_gen", "integrator"]}, "cell": [{"name": "integrator", "layout": "x.gds"}]}
    netlists = run_chan.leaf_netlists(config, extract=False)
    text = run_chan.deck("ss", 1.62, 125, "/tmp/image.vvp", 130, testmode, netlists)
    assert ".temp 125" in text and ".param vdd=1.62" in text and ".option reltol=1e-4" in text
    assert 'sim_args=["/tmp/image.vvp"]' in text
    assert "\ntran 100n 130u\n" in text and "wrdata run.txt" in text and data in text
    assert "/spice/bias_gen.spice" in text and "/build/extracted/integrator.spice" in text
    assert "/spice/integrator.spice" not in text


def test_changed_bench_fails():
    with pytest.raises(ValueError):
        run_chan.substitute(r"(?m)^tran (\S+) \S+$", "tran 1n 1u", "no transient here\n")
    with pytest.raises(ValueError):
        run_chan.substitute(r"(?m)^wrdata \S+", "wrdata run.txt", "wrdata a.txt x\nwrdata b.txt y\n")
