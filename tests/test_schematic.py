import importlib.util
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["wc_core", "wc_replica", "wc_ea", "wc_out", "wc_bias"]

spec = importlib.util.spec_from_file_location("schematic", ROOT / "scripts/schematic.py")
schematic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematic)


def netlisted(path):
    """{instance: (nodes, model, W, L)} of an xschem netlist, continuation lines joined."""
    text = re.sub(r"'[^']*'", "expression", path.read_text().replace("\n+", " "))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxCc" or words[0].startswith("*"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word and "'" not in word)
        nodes = [word for word in words[1:] if "=" not in word and "'" not in word]
        if words[0][0] in "Cc":
            found[words[0].upper()] = (tuple(nodes[:2]), "C", nodes[2], "")
        else:
            found[words[0].upper()] = (tuple(nodes[:-1]), nodes[-1], values.get("W"), values.get("L"))
    return found


class Leaves(unittest.TestCase):
    def test_committed_schematics_are_generated_from_tables(self):
        for leaf in LEAVES:
            table = ROOT / f"xschem/{leaf}.devices"
            name, ports, devices = schematic.parse(table.read_text(), table)
            made = schematic.schematic(name, ports, devices, schematic.directions_of(devices, ports))
            self.assertEqual(made, (ROOT / f"xschem/{leaf}.sch").read_text(), f"{leaf}.sch is stale")

    def test_netlist_matches_table(self):
        for leaf in LEAVES:
            table = ROOT / f"xschem/{leaf}.devices"
            _, ports, devices = schematic.parse(table.read_text(), table)
            netlist = ROOT / f"build/xschem/{leaf}.spice"
            self.assertTrue(netlist.is_file(), f"{netlist} is missing; run make netlist")
            header = re.search(rf"(?m)^\.subckt {leaf} (.*)$", netlist.read_text())
            self.assertIsNotNone(header, f"no .subckt {leaf} in {netlist}")
            self.assertEqual(header[1].split(), ports)
            found = netlisted(netlist)
            self.assertEqual(len(found), len(devices), leaf)
            for one in devices:
                nodes, model, width, length = found[one["name"].upper()]
                self.assertEqual(list(nodes), one["nodes"], f"{leaf} {one['name']}")
                if one["kind"] == "load":
                    self.assertEqual(width, one["value"])
                else:
                    self.assertEqual(model, "sky130_fd_pr__" + one["kind"])
                    self.assertEqual((float(width), float(length)), (float(one["W"]), float(one["L"])))

    def test_wire_loads_drop_out_of_the_lvs_view(self):
        for leaf in LEAVES:
            text = (ROOT / f"build/lvs/{leaf}.spice").read_text()
            self.assertFalse(re.search(r"(?m)^C", text), f"{leaf}: a wire load is left in the LVS view")
            self.assertTrue(re.search(r"(?m)^X", text), f"{leaf}: the LVS view has no devices")


class Tables(unittest.TestCase):
    def test_multiplier_is_refused(self):
        path = ROOT / "tests/cases/table_with_multiplier.devices"
        with self.assertRaisesRegex(schematic.TableError, "separate instances"):
            schematic.parse(path.read_text(), path)

    def test_missing_reason_is_refused(self):
        path = ROOT / "tests/cases/table_without_reason.devices"
        with self.assertRaisesRegex(schematic.TableError, "no reason"):
            schematic.parse(path.read_text(), path)

    def test_truncated_table_is_refused(self):
        with self.assertRaisesRegex(schematic.TableError, "before .subckt"):
            schematic.parse("XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ; pull-down\n", "cut")
        with self.assertRaisesRegex(schematic.TableError, "no .subckt"):
            schematic.parse(".subckt t A Y\n.ends\n", "empty")

    def test_pmos_drain_lands_on_drain_pin(self):
        table = ".subckt t VDD A Y\nXM1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ; pull-up\n.ends\n"
        name, ports, devices = schematic.parse(table, "t")
        text = schematic.schematic(name, ports, devices, schematic.directions_of(devices, ports))
        places = schematic.pin_places(schematic.KIT_SYMBOLS / "sky130_fd_pr/pfet_01v8_lvt.sym", ["D", "S"])
        drain = re.search(r"lab_pin.sym\} (\S+) (\S+) 0 0 \{name=l1 ", text)
        self.assertEqual((float(drain[1]), float(drain[2])), places[0])
        self.assertNotEqual(places[0], places[1])


if __name__ == "__main__":
    unittest.main()
