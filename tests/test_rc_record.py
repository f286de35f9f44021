import pathlib
import tempfile
import unittest
import unittest.mock

from sweeps import rc_record

LINE = "track slow_1p08V_85C: reference=-13.061, bandwidth_ghz=6.4273, gain_db=-7.3805, peaking_db=0"


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        patcher = unittest.mock.patch.object(rc_record, "LOGS", self.folder)
        patcher.start()
        self.addCleanup(patcher.stop)

    def log(self, *lines, run="rc"):
        (self.folder / f"{run}.log").write_text("\n".join(["signoff sim ...", *lines, "Not a sign-off."]) + "\n")

    def test_known_line(self):
        self.log("track typ_1p20V_27C: bandwidth_ghz=9.9, gain_db=-6, peaking_db=0.2", LINE)
        self.assertEqual(rc_record.figures("rc", "track"), ["6.4273", "-7.3805", "0"])

    def test_bench_picked_by_name(self):
        self.log("wiring slow_1p08V_85C: bandwidth_ghz=6.6161, gain_db=-7.3116, peaking_db=0.00058", LINE)
        self.assertEqual(rc_record.figures("rc", "wiring")[0], "6.6161")
        self.assertEqual(rc_record.figures("rc", "track")[0], "6.4273")

    def test_missing_log_fails(self):
        with self.assertRaises(SystemExit):
            rc_record.figures("rc", "track")

    def test_failed_or_garbled_run_fails(self):
        for line in ("track slow_1p08V_85C: ngspice failed: timestep too small",
                     "track slow_1p08V_85C: bandwidth_ghz=nan, gain_db=-7, peaking_db=0",
                     "track slow_1p08V_85C: gain_db=-7.3805, peaking_db=0"):
            self.log(line)
            with self.subTest(line=line), self.assertRaises(SystemExit):
                rc_record.figures("rc", "track")

    def test_no_line_or_two_lines_fail(self):
        for lines in ((), (LINE, LINE)):
            self.log(*lines)
            with self.subTest(count=len(lines)), self.assertRaises(SystemExit):
                rc_record.figures("rc", "track")

    def test_run_time(self):
        (self.folder / "rc.seconds").write_text("15\n")
        self.assertEqual(rc_record.seconds("rc"), "15")
        for text in ("", "fifteen", "-3"):
            (self.folder / "rc.seconds").write_text(text)
            with self.subTest(text=text), self.assertRaises(SystemExit):
                rc_record.seconds("rc")


if __name__ == "__main__":
    unittest.main()
