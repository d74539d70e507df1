"""Tests of the trim procedure, as a function and as a command."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "trim", "trim.py")
sys.path.insert(0, os.path.join(ROOT, "trim"))

import trim  # noqa: E402


def run_command(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments],
                          capture_output=True, text=True, timeout=30)


class CodeForCount(unittest.TestCase):

    def test_mid_count_gives_mid_code(self):
        self.assertEqual(trim.code_for_count(128), 32)

    def test_both_directions(self):
        self.assertEqual(trim.code_for_count(130), 30)
        self.assertEqual(trim.code_for_count(126), 34)
        self.assertEqual(trim.code_for_count(138), 20)
        self.assertEqual(trim.code_for_count(118), 44)

    def test_halves_round_away_from_mid(self):
        # 1.21875 x 16 = 19.5
        self.assertEqual(trim.code_for_count(144), 12)
        self.assertEqual(trim.code_for_count(112), 52)

    def test_last_codes_before_clamp(self):
        self.assertEqual(trim.code_for_count(154), 0)
        self.assertEqual(trim.code_for_count(103), 62)

    def test_clamps(self):
        self.assertEqual(trim.code_for_count(155), 0)
        self.assertEqual(trim.code_for_count(256), 0)
        self.assertEqual(trim.code_for_count(102), 63)
        self.assertEqual(trim.code_for_count(0), 63)

    def test_refuses_bad_counts(self):
        for count in (-1, 257, 12.5, "128", None, True):
            with self.assertRaises(ValueError, msg=repr(count)):
                trim.code_for_count(count)


class Command(unittest.TestCase):

    def test_prints_code(self):
        for count, code in (("130", "30"), ("126", "34"), ("0", "63"), ("256", "0")):
            result = run_command(count)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.strip(), code)

    def test_garbled_input_fails(self):
        for text in ("", "text", "12.5", "-1", "257", "0x80", "1e2"):
            result = run_command(text)
            self.assertNotEqual(result.returncode, 0, f"count '{text}' was accepted")
            self.assertEqual(result.stdout, "")
            self.assertIn("trim.py", result.stderr)

    def test_missing_count_fails(self):
        result = run_command()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)

    def test_extra_argument_fails(self):
        result = run_command("128", "130")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
