import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import routed_spice  # noqa: E402

PORTS = """module clare_encoder (capture, clk, rst_n, tdo, test_en, code, t);
 input capture;
 input clk;
 input rst_n;
 output tdo;
 input test_en;
 output [2:0] code;
 input [6:0] t;
"""

# Every port through one buffer, and t[0] also into a flop whose name and output are escaped
BODY = "".join(f" sg13g2_buf_1 buf_{name.replace('[', '').replace(']', '')} (.A({name}), .X(n_{k}));\n"
               for k, name in enumerate(["capture", "clk", "rst_n", "test_en", *(f"t[{j}]" for j in range(7))]))
BODY += "".join(f" sg13g2_buf_1 out_{k} (.A(n_{k}), .X({name}));\n" for k, name in enumerate(["code[0]", "code[1]", "code[2]", "tdo"]))
BODY += " sg13g2_dfrbpq_1 \\shift[0]$_DFF_  (.RESET_B(n_2), .D(t[0]), .Q(\\shift[0] ), .CLK(n_1));\n"
VERILOG = PORTS + " wire \\shift[0] ;\n" + BODY + "endmodule\n"

NETS = (["capture", "clk", "rst_n", "test_en", *(f"t[{j}]" for j in range(7)), "code[0]", "code[1]", "code[2]", "tdo"]
        + [f"n_{k}" for k in range(11)] + ["shift\\[0\\]"])


def spef(nets=NETS, unit="*C_UNIT 1 PF", caps=None):
    caps = caps or {}
    names = "".join(f"*{k + 1} {net}\n" for k, net in enumerate(nets))
    dnets = "".join(f"*D_NET *{k + 1} {caps.get(net, 0.001)}\n*CONN\n*END\n\n" for k, net in enumerate(nets))
    return f'*SPEF "ieee 1481-1999"\n{unit}\n\n*NAME_MAP\n{names}\n*PORTS\nclk I\n\n{dnets}'


CELLS = """.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=1u l=130n
.ends
"""

LIBERTY = """library (x) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_buf_1) {
    pin (X) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0022;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (Q) {
      direction : "output";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0015;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0011;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0018;
    }
  }
}
"""


class Convert(unittest.TestCase):
    def run_script(self, verilog=VERILOG, spef_text=None, cells=CELLS, liberty=LIBERTY):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            files = {"final.v": verilog, "final.spef": spef_text or spef(), "cells.spice": cells, "typ.lib": liberty}
            for name, text in files.items():
                (folder / name).write_text(text)
            with redirect_stdout(StringIO()), redirect_stderr(StringIO()):
                status = routed_spice.main(["--verilog", str(folder / "final.v"), "--spef", str(folder / "final.spef"),
                                            "--cells", str(folder / "cells.spice"), "--liberty", str(folder / "typ.lib"),
                                            "--subcircuit", str(folder / "encoder.sp"),
                                            "--pin-loads", str(folder / "pins.inc")])
            outputs = [folder / "encoder.sp", folder / "pins.inc"]
            return status, *(path.read_text() if path.exists() else None for path in outputs)

    def test_known_subcircuit_and_pin_loads(self):
        status, subcircuit, pins = self.run_script(spef_text=spef(caps={"t[0]": 0.0030, "t[3]": 0.0025}))
        self.assertEqual(status, 0)
        self.assertIn(".subckt clare_encoder clk rst_n capture test_en t6 t5 t4 t3 t2 t1 t0 code2 code1 code0 tdo vdd vss",
                      subcircuit)
        self.assertIn("xshift_0___DFF_ n_shift_0_ n_n_1 t0 n_n_2 vdd vss sg13g2_dfrbpq_1", subcircuit)
        self.assertIn("xbuf_t0 n_n_4 t0 vdd vss sg13g2_buf_1", subcircuit)
        self.assertRegex(subcircuit, r"(?m)^cwire\d+ t0 vss 3\.0000f$")
        # d1 drives a buffer (2.2 fF) and the flop's D (1.1 fF) over 3 fF of wire, d4 one buffer
        self.assertIn("cpin_d1 d1 0 6.30f", pins)
        self.assertIn("cpin_d4 d4 0 4.70f", pins)
        self.assertEqual(pins.count("cpin_d"), 7)

    def test_unit_of_femtofarads(self):
        text = spef(unit="*C_UNIT 1 FF", caps={net: 1.0 for net in NETS})
        status, _, pins = self.run_script(spef_text=text)
        self.assertEqual(status, 0)
        self.assertIn("cpin_d2 d2 0 3.20f", pins)

    def test_missing_or_garbled_input_fails(self):
        cases = {
            "net without capacitance": {"spef_text": spef(nets=NETS[:-1])},
            "net no cell uses": {"spef_text": spef(nets=NETS + ["stray"])},
            "no capacitance unit": {"spef_text": spef(unit="")},
            "garbled total": {"spef_text": spef().replace("*D_NET *3 0.001", "*D_NET *3 lots")},
            "cell not in the kit": {"cells": CELLS.replace("sg13g2_dfrbpq_1 Q", "sg13g2_dfrbp_1 Q")},
            "constant on a pin": {"verilog": VERILOG.replace(".D(t[0])", ".D(1'b0)")},
            "input left open": {"verilog": VERILOG.replace(".D(t[0]), ", "")},
            "assign": {"verilog": VERILOG.replace("endmodule", " assign tdo = n_3;\nendmodule")},
            "port missing": {"verilog": VERILOG.replace(" output tdo;\n", "")},
            "no module": {"verilog": ""},
            "no pin capacitance": {"liberty": LIBERTY.replace("capacitance : 0.0011;", "")},
        }
        for name, arguments in cases.items():
            status, subcircuit, pins = self.run_script(**arguments)
            self.assertEqual(status, 1, name)
            self.assertIsNone(subcircuit, name)
            self.assertIsNone(pins, name)


if __name__ == "__main__":
    unittest.main()
