# ---------------------------------------------------------------------------
# conveyor.py    small-signal CCII+ from its block run
# ---------------------------------------------------------------------------
import os

import numpy as np

from .records import RecordError, read_table
from .response import Response


class Conveyor:
    """A CCII+ as a hybrid three-port, each parameter a frequency response.

    With V_Y, I_X and V_Z as the independent variables, I_X the current out
    of X and I_Z the current out of Z:

        V_X = alpha V_Y - z_x I_X + mu V_Z
        I_Z = gamma V_Y + beta I_X - y_z V_Z
        I_Y = y_y V_Y + h_yx I_X + h_yz V_Z

    alpha is the voltage gain, z_x the X output impedance, beta the current
    gain and y_z the Z output admittance. gamma is the current that Z copies
    from the conveyor's own X node (compensation and junctions), and mu,
    h_yx, h_yz are the small reverse terms. Noise is a voltage e_n in series
    with Y and a current i_z at Z, uncorrelated.
    """

    PARAMETERS = ("alpha", "z_x", "mu", "gamma", "beta", "y_z", "y_y", "h_yx", "h_yz")

    def __init__(self, alpha, z_x, beta, y_z, y_y, gamma=None, mu=None, h_yx=None,
                 h_yz=None, e_n=None, i_z=None, name="ccii"):
        zero = Response.constant(0.0)
        self.name = name
        self.alpha = alpha
        self.z_x = z_x
        self.beta = beta
        self.y_z = y_z
        self.y_y = y_y
        self.gamma = gamma or zero
        self.mu = mu or zero
        self.h_yx = h_yx or zero
        self.h_yz = h_yz or zero
        self.e_n = e_n
        self.i_z = i_z

    # =======================================================================
    # Stamp
    # =======================================================================

    def stamp(self, frequency):
        """Pin currents as admittances of the pin voltages.

        Returns a dict keyed by (pin, pin): the current out of X and Z, and
        into Y, per volt at the second pin.
        """
        alpha, z_x, mu = self.alpha(frequency), self.z_x(frequency), self.mu(frequency)
        gamma, beta, y_z = self.gamma(frequency), self.beta(frequency), self.y_z(frequency)
        y_y, h_yx, h_yz = self.y_y(frequency), self.h_yx(frequency), self.h_yz(frequency)
        g_x = 1 / z_x

        # I_X from the first equation, then put into the other two
        return {
            ("X", "Y"): alpha * g_x,
            ("X", "X"): -g_x,
            ("X", "Z"): mu * g_x,
            ("Z", "Y"): gamma + beta * alpha * g_x,
            ("Z", "X"): -beta * g_x,
            ("Z", "Z"): beta * mu * g_x - y_z,
            ("Y", "Y"): y_y + h_yx * alpha * g_x,
            ("Y", "X"): -h_yx * g_x,
            ("Y", "Z"): h_yz + h_yx * mu * g_x,
        }

    def noise_injection(self, frequency):
        """Pin currents per volt of e_n, which acts on alpha and gamma alone."""
        alpha, z_x = self.alpha(frequency), self.z_x(frequency)
        gamma, beta = self.gamma(frequency), self.beta(frequency)
        return {"X": alpha / z_x, "Z": gamma + beta * alpha / z_x}

    def has_noise(self):
        return self.e_n is not None and self.i_z is not None

    # =======================================================================
    # Named figures
    # =======================================================================

    def summary(self, low, high):
        """Figures of the block run at a low and a high frequency."""
        omega = 2 * np.pi * high
        return {
            "alpha": float(abs(self.alpha(low))),
            "beta": float(self.beta(low).real),
            "rx_ohm": float(self.z_x(low).real),
            "lx_uh": float(self.z_x(high).imag / omega * 1e6),
            "gz_us": float(self.y_z(low).real * 1e6),
            "cz_ff": float(self.y_z(high).imag / omega * 1e15),
            "cy_ff": float(self.y_y(high).imag / omega * 1e15),
            "ccopy_ff": float((self.gamma(high) / self.alpha(high)).imag / omega * 1e15),
        }


# ===========================================================================
# From the block run
# ===========================================================================

def from_port_run(folder, case, name="ccii", noise=False):
    """Conveyor of one case (range and level) of benches/model/ccii_port.sp."""
    def table(kind, names):
        return read_table(os.path.join(folder, f"port_{case}_{kind}.dat"), names)

    columns = ("v(x)", "i(vz)", "i(vy)")
    frequency, drive_y = table("y", columns)
    frequency_x, drive_x = table("x", columns)
    frequency_z, drive_z = table("z", columns)
    if not (np.array_equal(frequency, frequency_x) and np.array_equal(frequency, frequency_z)):
        raise RecordError(f"{folder}: the port records of {case} have different grids")
    for record, label in ((drive_y, "y"), (drive_x, "x"), (drive_z, "z")):
        for key, value in record.items():
            if not np.iscomplexobj(value):
                raise RecordError(f"{folder}: {key} of port_{case}_{label} is not complex")

    def response(value, label):
        return Response(frequency, value, f"{name} {label}")

    # The source currents i(v) flow into the source, so out of the pin.
    conveyor = Conveyor(
        alpha=response(drive_y["v(x)"], "alpha"),
        gamma=response(drive_y["i(vz)"], "gamma"),
        y_y=response(-drive_y["i(vy)"], "y_y"),
        z_x=response(-drive_x["v(x)"], "z_x"),
        beta=response(drive_x["i(vz)"], "beta"),
        h_yx=response(-drive_x["i(vy)"], "h_yx"),
        mu=response(drive_z["v(x)"], "mu"),
        y_z=response(-drive_z["i(vz)"], "y_z"),
        h_yz=response(-drive_z["i(vy)"], "h_yz"),
        name=name,
    )
    if noise:
        noise_frequency, voltage = read_table(os.path.join(folder, f"port_{case}_ny.dat"),
                                              ["inoise_spectrum"])
        _, current = read_table(os.path.join(folder, f"port_{case}_nz.dat"), ["onoise_spectrum"])
        if current["onoise_spectrum"].size != noise_frequency.size:
            raise RecordError(f"{folder}: the noise records of {case} differ in length")
        e_n = voltage["inoise_spectrum"]
        # The Z record also holds e_n copied through gamma, which the model
        # adds again from e_n, so that share is taken out here.
        copied = np.abs(conveyor.gamma(noise_frequency)) * e_n
        own = np.sqrt(np.maximum(current["onoise_spectrum"] ** 2 - copied ** 2, 0.0))
        conveyor.e_n = Response(noise_frequency, e_n, f"{name} e_n")
        conveyor.i_z = Response(noise_frequency, own, f"{name} i_z")
    return conveyor


def ideal(z_x=1e-3, name="ideal"):
    """A conveyor with unit gains and a near-zero X resistance."""
    zero = Response.constant(0.0)
    return Conveyor(alpha=Response.constant(1.0), z_x=Response.constant(z_x),
                    beta=Response.constant(1.0), y_z=zero, y_y=zero, name=name)
