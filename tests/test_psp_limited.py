# ------------------------------------------------------------------------------
# test_psp_limited.py  the edit that adds voltage limiting to PSP 103
# ------------------------------------------------------------------------------
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import psp_limited

MODULE = psp_limited.DECLARATION + "\n// model body\n" + psp_limited.ORIGINAL + """\
                Vjun_s       =  V(SI, BS);
                Vjun_d       =  V(DI, BD);
            end
"""


class Limit(unittest.TestCase):
    def test_branches_are_limited_once_each(self):
        text = psp_limited.limit(MODULE)
        for branch in ("GP, SI", "GP, DI", "SI, BP"):
            self.assertEqual(text.count(f'$limit(V({branch}), "limitlog", 1.0)'), 1)
        self.assertIn("real VgsLimited, VgdLimited, VsbLimited;", text)
        self.assertNotIn("=  V(DI, SI);", text)

    def test_drain_voltage_is_rebuilt_with_the_right_sign(self):
        # Vds = Vgs - Vgd for nMOS; the pMOS voltages are negated, so Vds = Vgd - Vgs
        text = psp_limited.limit(MODULE)
        self.assertIn("Vds          =  VgsLimited - VgdLimited;", text)
        self.assertIn("Vds          =  VgdLimited - VgsLimited;", text)
        self.assertIn("Vgs          = -VgsLimited;", text)

    def test_limits_sit_outside_the_channel_type_condition(self):
        text = psp_limited.limit(MODULE)
        self.assertLess(text.index("$limit(V(SI, BP)"), text.index("if (CHNL_TYPE"))

    def test_missing_block_fails(self):
        with self.assertRaises(psp_limited.BuildError):
            psp_limited.limit(MODULE.replace("Vsb          =  V(SI, BP);", "Vsb          =  V(SI, B);"))

    def test_block_twice_fails(self):
        with self.assertRaises(psp_limited.BuildError):
            psp_limited.limit(MODULE + psp_limited.ORIGINAL)

    def test_missing_declaration_fails(self):
        with self.assertRaises(psp_limited.BuildError):
            psp_limited.limit(MODULE.replace(psp_limited.DECLARATION, ""))

    def test_opderiv(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder) / "psp103.va"
            root.write_text("`include \"discipline.h\"\n`define OPderiv\nmodule m(a);\nendmodule\n")
            self.assertTrue(psp_limited.keeps_opderiv(root))
            root.write_text("`include \"discipline.h\"\n// `define OPderiv\nmodule m(a);\nendmodule\n")
            self.assertFalse(psp_limited.keeps_opderiv(root))


if __name__ == "__main__":
    unittest.main()
