"""FILL: one site of rails, ties, wells, oxide and marker, so rows stay unbroken."""

from guvora.cells.base import CellGenerator


class Fill(CellGenerator):
    pins = {"VDD": "INOUT", "VSS": "INOUT"}
    lef_class = "CORE SPACER"

    recorded = False

    def size_circuit(self, spec=None, log=None, sizes=None):
        self.sites = 1
        return {"mos_um2": 0.0, "resistor_um2": 0.0, "capacitor_um2": 0.0}

    def generate_netlist(self, path):
        path.write_text(f"* {self.name}, written by guvora\n.subckt {self.name} VDD VSS\n.ends {self.name}\n")

    def generate_layout(self, path):
        self.frame().write(path)
