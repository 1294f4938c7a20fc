"""Jitter estimate tests."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import jitter  # noqa: E402


def ring_edges(period, count, kicks, shifts):
    """Edges of a ring whose timing steps by shifts[k] at kicks[k]."""
    edges = np.arange(count) * period + 1e-9
    for time, shift in zip(kicks, shifts):
        edges[edges > time] += shift
    return edges


class KickTests(unittest.TestCase):
    def test_known_shifts(self):
        print("jitter test: known kick shifts come back per coulomb")
        period = 1.3e-9
        kicks = 20e-9 + np.arange(8) * 5.3 * period
        shifts = np.array([0.0, 2e-12, -1e-12, 3e-12, 0.5e-12, -2e-12, 1e-12, 4e-12])
        edges = ring_edges(period, 80, kicks, shifts)
        sensitivity, phases, measured = jitter.kick_sensitivity(edges, kicks, 1e-15)
        np.testing.assert_allclose(sensitivity, shifts[1:] / 1e-15, atol=1e-3)
        self.assertAlmostEqual(measured, period, delta=1e-13)
        self.assertTrue(np.all((phases >= 0) & (phases < 1)))

    def test_sign_kept(self):
        print("jitter test: a late and an early kick keep their signs")
        period = 1e-9
        kicks = 10e-9 + np.arange(3) * 4.3 * period
        edges = ring_edges(period, 40, kicks, [0.0, 5e-12, -5e-12])
        sensitivity, _, _ = jitter.kick_sensitivity(edges, kicks, 1e-15)
        self.assertGreater(sensitivity[0], 0)
        self.assertLess(sensitivity[1], 0)

    def test_too_few_edges(self):
        print("jitter test: kicks closer than two edges fail")
        period = 1e-9
        kicks = 10e-9 + np.arange(4) * 1.2 * period
        edges = ring_edges(period, 30, kicks, [0.0] * 4)
        with self.assertRaises(SystemExit):
            jitter.kick_sensitivity(edges, kicks, 1e-15)

    def test_rising_edges(self):
        print("jitter test: rising crossings are interpolated, falling ones skipped")
        times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
        np.testing.assert_allclose(jitter.rising_edges(times, values, 0.5), [0.5, 3.0])


class TableTests(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_missing_file(self):
        print("jitter test: a missing table fails")
        with self.assertRaises(SystemExit):
            jitter.read_table("/nonexistent/table.txt")

    def test_garbled(self):
        print("jitter test: a garbled table fails")
        path = self.write("time v(fb)\n0 1\n1 x\n2 3\n")
        with self.assertRaises(SystemExit):
            jitter.read_table(path)

    def test_groups_add_up(self):
        print("jitter test: device groups add up to the total")
        frequency = np.array([1e3, 1e6, 1e8])
        stage = np.array([2.0, 1.0, 1.0])
        shared = np.array([1.0, 1.0, 1.0])
        table = {
            "frequency": frequency,
            "onoise_spectrum": np.sqrt(stage ** 2 + shared ** 2),
            "onoise.m.xring.xmps2.msky130_fd_pr__pfet_01v8_lvt": stage,
            "onoise.m.xring.xmps2.msky130_fd_pr__pfet_01v8_lvt.1overf": stage,
            "onoise_r.xring.xrdeg.x0.rbody": shared,
            "onoise_r.xring.xrdeg.x0.rbody_thermal": shared,
        }
        groups = jitter.device_groups(table)
        np.testing.assert_allclose(groups["ring stage"], stage ** 2)
        np.testing.assert_allclose(groups["ring bias and V-to-I"], shared ** 2)

    def test_groups_short(self):
        print("jitter test: devices that miss part of the total fail")
        table = {
            "frequency": np.array([1e3, 1e6, 1e8]),
            "onoise_spectrum": np.array([2.0, 2.0, 2.0]),
            "onoise.m.xring.xmps2.msky130_fd_pr__pfet_01v8_lvt": np.array([1.0, 1.0, 1.0]),
        }
        with self.assertRaises(SystemExit):
            jitter.device_groups(table)


def control_table(gain, devices):
    """A control path table with the given gain from vctrl and device outputs."""
    frequency = np.array([1e3, 1e6, 1e8])
    total = np.sqrt(sum(np.asarray(values) ** 2 for values in devices.values()))
    table = {"frequency": frequency, "onoise_spectrum": total, "inoise_spectrum": total / gain}
    for name, values in devices.items():
        table["onoise." + name] = np.asarray(values, dtype=float)
        table["onoise." + name + ".1overf"] = np.asarray(values, dtype=float)
    return table


class ControlTests(unittest.TestCase):
    def test_known_sides(self):
        print("jitter test: vbp and vbn noise referred to vctrl average per device")
        shared = np.array([1e-6, 2e-7, 1e-7])
        nmos_only = np.array([2e-6, 4e-7, 2e-7])
        pmos = control_table(0.1, {"m.xring.xmnv.nfet": 0.1 * shared, "m.xbias.xmn1.nfet": 0.1 * shared})
        nmos = control_table(0.05, {"m.xring.xmnv.nfet": 0.05 * shared, "m.xbias.xmn1.nfet": 0.05 * shared,
                                    "m.xring.xmnbd.nfet": 0.05 * nmos_only})
        groups = jitter.control_voltage_groups(pmos, nmos)
        np.testing.assert_allclose(groups["V-to-I and band mirrors"], shared ** 2 + (0.5 * nmos_only) ** 2)
        np.testing.assert_allclose(groups["bias"], shared ** 2)

    def test_sides_swapped(self):
        print("jitter test: the two sides give the same groups in either order")
        pmos = control_table(0.1, {"m.xring.xmnv.nfet": [1e-7, 1e-7, 1e-7], "m.xring.xmpbd.pfet": [3e-7, 1e-7, 1e-7]})
        nmos = control_table(0.2, {"m.xring.xmnv.nfet": [2e-7, 2e-7, 2e-7], "m.xring.xmnbd.nfet": [5e-7, 1e-7, 1e-7]})
        forward = jitter.control_voltage_groups(pmos, nmos)
        backward = jitter.control_voltage_groups(nmos, pmos)
        np.testing.assert_allclose(forward["V-to-I and band mirrors"], backward["V-to-I and band mirrors"])

    def test_no_gain(self):
        print("jitter test: a control path without gain fails")
        table = control_table(0.1, {"m.xring.xmnv.nfet": [1e-7, 1e-7, 1e-7]})
        table["inoise_spectrum"] = np.full(3, np.inf)
        with self.assertRaises(SystemExit):
            jitter.control_voltage_groups(table, table)

    def test_control_short(self):
        print("jitter test: control devices that miss part of the total fail")
        table = control_table(0.1, {"m.xring.xmnv.nfet": [1e-7, 1e-7, 1e-7]})
        table["onoise_spectrum"] = 2 * table["onoise_spectrum"]
        with self.assertRaises(SystemExit):
            jitter.control_voltage_groups(table, table)


class CommandTests(unittest.TestCase):
    def test_missing_argument(self):
        print("jitter test: the command without its inputs fails")
        result = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "jitter.py")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
