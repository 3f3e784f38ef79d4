"""Benches that carry copies of switch settings agree with rtl/ash_ctrl.sv's table."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import settings  # noqa: E402


def test_ota_settle_settings_match_the_controller():
    text = open(os.path.join(ROOT, "benches", "ota_settle.sp")).read()
    for prefix, name in (("r", "reset"), ("a", "1"), ("b", "2")):
        closed = settings.setting_groups(name)
        for group, _ in settings.GROUPS:
            m = re.search(rf"\b{prefix}_{group}=([01])\b", text)
            assert m, f"ota_settle has no {prefix}_{group}"
            assert int(m.group(1)) == (group in closed), \
                f"ota_settle's {prefix}_{group} disagrees with setting {name} of rtl/ash_ctrl.sv"
