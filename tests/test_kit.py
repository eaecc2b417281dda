# Kit errors

import pytest

from lerk_sizer import kit


def test_wrong_kit_name_fails():
    print("made-up kit name")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.root("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    print("PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()
