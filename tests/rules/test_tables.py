#!/usr/bin/env python3
"""Bad input for the rule table and its checker.

    test_tables.py [TestClass.test_name ...]     (no argument: all)

- The table reader stops with one ValueError line naming file:line on a malformed row, an unknown
  record, a duplicate entry or a non-numeric value (cases in tests/cases/rules/).
- check_rules.py stops with an error naming the kit for PDK=nokit, and naming file:line for a
  malformed table, before printing any result.
- Damaged copies of the committed table (written to build/run/rules/damaged/) make check_rules.py
  fail on exactly the damaged entry: a value 0.005 above, a value 0.005 below, the kit's value of
  another context (licon.11 outside areaid.standardc), a changed GDS datatype.
"""
import os
import re
import subprocess
import sys
import unittest
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
from upduo import kit, runs, tables  # noqa: E402

CASES = os.path.join(HERE, "..", "cases", "rules")
CHECKER = os.path.join(HERE, "check_rules.py")


def case(name):
    return os.path.normpath(os.path.join(CASES, name))


def run_checker(*args, **env):
    e = dict(os.environ, **env)
    return subprocess.run([sys.executable, CHECKER, *args], env=e, capture_output=True, text=True)


def results(stdout):
    """{('rule'|'layer', name): status} from the checker's per-entry lines."""
    out = {}
    for line in stdout.splitlines():
        m = re.match(r"(OK|MISMATCH|NOT FOUND)\s+(layer|rule) (\S+) ", line)
        if m:
            out[(m.group(2), m.group(3))] = m.group(1)
    return out


class ReaderRejects(unittest.TestCase):
    def expect(self, name, line, phrase):
        path = case(name)
        with self.assertRaises(ValueError) as cm:
            tables.read_rules(path)
        msg = str(cm.exception)
        self.assertTrue(msg.startswith(f"{path}:{line}: "), msg)
        self.assertIn(phrase, msg)
        self.assertNotIn("\n", msg)

    def test_malformed_layer_row(self):
        self.expect("malformed_layer_row.rules", 4, "malformed layer row: layer tap 65")

    def test_malformed_rule_row(self):
        self.expect("malformed_rule_row.rules", 3, "malformed rule row: rule nwell.2a")

    def test_unknown_record(self):
        self.expect("unknown_record.rules", 4, "unknown record 'spacing'")

    def test_duplicate_rule(self):
        self.expect("duplicate_rule.rules", 5, "rule 'poly.2' defined twice")

    def test_duplicate_layer(self):
        self.expect("duplicate_layer.rules", 4, "layer 'li1' defined twice")

    def test_non_numeric_rule_value(self):
        self.expect("non_numeric_rule_value.rules", 3, "malformed rule row: rule poly.2 0.21um")

    def test_non_numeric_layer_number(self):
        self.expect("non_numeric_layer_number.rules", 3,
                    "malformed layer row: layer licon1 66 forty-four")


class CheckerStops(unittest.TestCase):
    def test_nokit(self):
        r = run_checker(PDK="nokit")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("'nokit'", r.stderr)
        self.assertEqual(r.stdout, "")

    def test_malformed_table(self):
        path = case("malformed_layer_row.rules")
        r = run_checker("--rules", path)
        self.assertEqual(r.returncode, 2, r.stderr)
        self.assertEqual(r.stderr.count("\n"), 1, r.stderr)
        self.assertIn(f"{path}:4: malformed layer row", r.stderr)
        self.assertEqual(r.stdout, "")


def damaged_copy(name, pattern, new):
    """Committed table with the one row matching pattern (groups: head, value) changed."""
    with open(kit.rules_path()) as f:
        text = f.read()
    changed, n = re.subn(pattern, lambda m: m.group(1) + new(m.group(2)), text, flags=re.M)
    if n != 1:
        raise AssertionError(f"{pattern!r} matched {n} rows of {kit.rules_path()}")
    path = os.path.join(runs.run_dir("rules", "damaged"), name)
    with open(path, "w") as f:
        f.write(changed)
    return path


class DamagedTableFails(unittest.TestCase):
    def expect_only(self, path, entry):
        r = run_checker("--rules", path)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        got = results(r.stdout)
        self.assertEqual(got.get(entry), "MISMATCH", r.stdout)
        others = {k: v for k, v in got.items() if k != entry and v != "OK"}
        self.assertEqual(others, {}, r.stdout)
        self.assertRegex(r.stdout, r"\n\d+ passed, 1 failed\n$")

    def test_value_0_005_above(self):
        p = damaged_copy("poly.2_plus_0.005.rules", r"^(rule\s+poly\.2\s+)(\S+)",
                         lambda v: str(Decimal(v) + Decimal("0.005")))
        self.expect_only(p, ("rule", "poly.2"))

    def test_value_0_005_below(self):
        p = damaged_copy("licon.11_minus_0.005.rules", r"^(rule\s+licon\.11\s+)(\S+)",
                         lambda v: str(Decimal(v) - Decimal("0.005")))
        self.expect_only(p, ("rule", "licon.11"))

    def test_value_of_other_context(self):
        # 0.055 is the kit's licon.11 outside areaid.standardc: it must not pass for the table's
        # std-cell entry.
        p = damaged_copy("licon.11_outside_sc.rules", r"^(rule\s+licon\.11\s+)(\S+)",
                         lambda v: "0.055")
        self.expect_only(p, ("rule", "licon.11"))

    def test_gds_datatype_changed(self):
        p = damaged_copy("li1.pin_datatype_20.rules", r"^(layer\s+li1\.pin\s+67\s+)(\d+)",
                         lambda v: "20")
        self.expect_only(p, ("layer", "li1.pin"))


if __name__ == "__main__":
    unittest.main(verbosity=2)
