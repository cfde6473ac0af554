import pytest

from kohma import supply, tuning
from kohma.plan import DesignError


# supply

def test_supply_budget_by_hand():
    budget = supply.supply_budget({"A1": 13.0, "B1": 13.0, "A2": 10.0, "B2": 10.0})
    currents = dict(budget["avdd"])
    assert currents["OTA A1, IBIAS 13 uA"] == pytest.approx(254.5 * 1.3)
    assert currents["OTA A2, IBIAS 10 uA"] == pytest.approx(254.5)
    assert currents["bias mirrors (IBIAS diode and four outputs)"] == pytest.approx(10 + 46)
    assert budget["avdd_total_ua"] == pytest.approx(sum(currents.values()))
    inputs = dict(budget["inputs"])
    caps = tuning.capacitors("ss_hot")
    assert inputs["VREFP, out of the pin"] == pytest.approx((caps["Cin1"] + caps["Cd2"]) * 1e-15 * 0.5 * 1e7 * 1e6)
    scaled = supply.supply_budget({"A1": 13.0, "B1": 13.0, "A2": 10.0, "B2": 10.0}, resonator1_scale=2.0)
    assert dict(scaled["avdd"])["OTA A1, IBIAS 26 uA"] == pytest.approx(2 * 254.5 * 1.3)


@pytest.mark.parametrize("ibias", [{"A1": 13.0, "B1": 13.0, "A2": 10.0}, {"A1": 0.0, "B1": 13.0, "A2": 10.0, "B2": 10.0}])
def test_supply_budget_rejects_missing_or_bad_bias(ibias):
    with pytest.raises(DesignError):
        supply.supply_budget(ibias)


def test_chosen_bias_stays_inside_the_supply_row():
    assert supply.supply_budget()["avdd_total_ua"] < supply.SUPPLY_LIMIT_MA * 1000
