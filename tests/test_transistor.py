# ==============================================================================
# test_transistor.py
# Hand checks of the ACM transistor on its bias lattice
# ==============================================================================

import numpy as np
import pytest

from redportsizer.surrogate import lattice, transistor

# Hand numbers of test_acm.py: VT 0.6 V, n 1.25, IS 0.398702 uA, 27 C, and at
# VGS 0.9 V, VDS 0.1 V the current is 20 uA.
VT, N_FACTOR, IS_HAND = 0.6, 1.25, 0.398702e-6
PHI_T = 0.0258649


class Flat:
    """A stand-in model with VT = 0.6 V + 0.1 VSB, n = 1.25 and IS = 0.398702 uA."""

    def __init__(self, device="nfet", temp_c=27):
        self.device, self.temp_c = device, temp_c

    def grid(self, w_um, l_um, vgs, vds, vsb):
        shape = (len(vgs), len(vds), len(vsb))
        vt = np.broadcast_to(VT + 0.1 * np.asarray(vsb)[None, None, :], shape)
        return {"vt": vt, "n": np.full(shape, N_FACTOR), "log_is": np.full(shape, np.log(IS_HAND))}


class Curved(Flat):
    """A stand-in whose three outputs bend with every bias."""

    def grid(self, w_um, l_um, vgs, vds, vsb):
        g, d, b = np.meshgrid(vgs, vds, vsb, indexing="ij")
        return {"vt": 0.6 + 0.12 * np.sqrt(0.7 + b) - 0.03 * d + 0.01 * g * g + 0.02 * l_um / w_um,
                "n": 1.2 + 0.05 * np.exp(-b) + 0.02 * np.sin(2.0 * g),
                "log_is": np.log(IS_HAND) - 0.4 * g + 0.3 * np.log1p(d) - 0.1 * b}


def flat(device="nfet"):
    return lattice.build(Flat(device), 0.6, 0.2)


# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------

def test_current_matches_the_hand_value():
    current = transistor.drain_current(flat(), vd=0.1, vg=0.9, vs=0.0, vb=0.0)
    assert current.id[0] == pytest.approx(20e-6, rel=1e-5)


def test_weak_inversion_slope_is_n_phi_t_ln10_per_decade():
    # 1.25 * 25.8649 mV * ln 10 = 74.447 mV per decade
    model = flat()
    low, high = transistor.channel(model, np.array([0.20, 0.30]), 1.0, 0.0)[0]
    assert 0.1 / np.log10(high / low) == pytest.approx(0.074447, rel=2e-4)


def test_gm_over_id_tends_to_one_over_n_phi_t():
    # 1 / (1.25 * 25.8649 mV) = 30.930 per V
    assert transistor.gm_over_id(flat(), 0.15, 1.0, 0.0)[0] == pytest.approx(30.930, rel=2e-4)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_current_is_exactly_zero_at_vds_zero(device):
    model = flat(device)
    gates = np.array([0.0, 0.4, 0.9, 1.8])
    current = transistor.drain_current(model, vd=0.7, vg=gates, vs=0.7, vb=0.0 if device == "nfet" else 1.8)
    assert np.all(current.id == 0.0)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_exchanging_drain_and_source_negates_current(device):
    model = lattice.build(Curved(device), 0.6, 0.2)
    bulk = 0.0 if device == "nfet" else 1.8
    one = transistor.drain_current(model, vd=1.2, vg=1.0, vs=0.3, vb=bulk)
    other = transistor.drain_current(model, vd=0.3, vg=1.0, vs=1.2, vb=bulk)
    assert one.id[0] != 0.0 and other.id[0] == -one.id[0]
    assert other.d_vd[0] == -one.d_vs[0] and other.d_vs[0] == -one.d_vd[0]


def test_pfet_is_the_nfet_with_voltages_negated():
    nfet = transistor.drain_current(flat("nfet"), vd=0.1, vg=0.9, vs=0.0, vb=0.0)
    pfet = transistor.drain_current(flat("pfet"), vd=1.7, vg=0.9, vs=1.8, vb=1.8)
    assert pfet.id[0] == pytest.approx(-nfet.id[0], rel=1e-12)
    assert pfet.d_vg[0] == pytest.approx(nfet.d_vg[0], rel=1e-12)


def test_conducting_directions_have_the_expected_signs():
    nfet = transistor.drain_current(flat("nfet"), vd=1.0, vg=1.2, vs=0.0, vb=0.0)
    pfet = transistor.drain_current(flat("pfet"), vd=0.8, vg=0.0, vs=1.8, vb=1.8)
    assert nfet.id[0] > 0.0 and nfet.d_vg[0] > 0.0 and nfet.d_vd[0] > 0.0 and nfet.d_vs[0] < 0.0
    assert pfet.id[0] < 0.0 and pfet.d_vg[0] > 0.0 and pfet.d_vd[0] > 0.0 and pfet.d_vs[0] < 0.0


# ------------------------------------------------------------------------------
# Slopes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_terminal_slopes_match_central_differences(device):
    model = lattice.build(Curved(device), 0.6, 0.2)
    rng = np.random.default_rng(3)
    voltages = list(rng.uniform(0.0, 1.8, (4, 200)))
    voltages[3][:] = 0.0 if device == "nfet" else 1.8
    found = transistor.drain_current(model, *voltages)
    step = 1e-6
    for k, name in enumerate(("d_vd", "d_vg", "d_vs", "d_vb")):
        up = [v.copy() for v in voltages]
        down = [v.copy() for v in voltages]
        up[k] += step
        down[k] -= step
        central = (transistor.drain_current(model, *up).id - transistor.drain_current(model, *down).id) / (2 * step)
        analytic = getattr(found, name)
        scale = np.abs(analytic) + 1e-3 * np.abs(found.id) + 1e-15
        assert np.max(np.abs(central - analytic) / scale) < 1e-4, name


def test_cubic_axis_passes_through_knots_and_lines():
    axis = lattice.CubicAxis(lattice.VDS_POINTS)
    knots = axis.knots
    for values in (np.sin(3.0 * knots), 0.3 + 2.0 * knots):
        shape = (3, len(lattice.VGS_POINTS), len(knots), len(lattice.VSB_POINTS))
        model = lattice.Lattice("nfet", 27, np.broadcast_to(values[None, None, :, None], shape).copy())
        found, slopes = model.parameters(0.9, knots, 0.3)
        assert np.allclose(found[0], values, rtol=0, atol=1e-12)
    middle = 0.5 * (knots[1:] + knots[:-1])
    found, slopes = model.parameters(0.9, middle, 0.3)
    assert np.allclose(found[0], 0.3 + 2.0 * middle, atol=1e-12)
    assert np.allclose(slopes[0, 1], 2.0, atol=1e-9)


def test_parameters_are_held_flat_outside_the_lattice():
    model = lattice.build(Curved(), 0.6, 0.2)
    inside, _ = model.parameters(1.8, 0.01, 0.9)
    outside, slopes = model.parameters(2.1, 0.0, 1.2)
    assert np.allclose(outside, inside, atol=0) and np.all(slopes == 0.0)


# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------

def test_stack_pairs_each_bias_with_its_own_size():
    sizes = [(0.5, 0.2), (1.5, 0.4)]
    single = [lattice.build(Curved(), w, l) for w, l in sizes]
    stack = lattice.Lattice.stack(single)
    vgs, vds, vsb = np.array([0.7, 1.1]), np.array([0.3, 1.5]), np.array([0.1, 0.6])
    found, slopes = stack.parameters(vgs, vds, vsb)
    for k, one in enumerate(single):
        alone, alone_slopes = one.parameters(vgs[k], vds[k], vsb[k])
        assert np.allclose(found[:, k], alone[:, 0]) and np.allclose(slopes[:, :, k], alone_slopes[:, :, 0])
    assert found[0, 0] != found[0, 1]
    with pytest.raises(lattice.LatticeError, match="a stack of 2 lattices can't pair with 3 biases"):
        stack.parameters(np.zeros(3), 0.1, 0.0)


@pytest.mark.parametrize("temps", [(-40, 125), (125, -40)])
def test_stack_over_temperatures_takes_each_member_at_its_own(temps):
    """A stack of two lattices at two temperatures: each member's current is its own lattice's, whose
    thermal voltage differs by a factor 398/233."""
    single = [lattice.build(Curved("nfet", temp), 0.6, 0.2) for temp in temps]
    stack = lattice.Lattice.stack(single)
    assert stack.temp_c is None and list(stack.temps) == list(temps)
    vd, vg = np.array([0.9, 0.9, 0.05, 0.05]), np.array([0.5, 0.5, 1.2, 1.2])
    members = np.array([0, 1, 0, 1])
    found = transistor.drain_current(stack, vd, vg, 0.0, 0.0, members)
    for k, member in enumerate(members):
        alone = transistor.drain_current(single[member], vd[k], vg[k], 0.0, 0.0)
        assert found.id[k] == pytest.approx(alone.id[0], rel=1e-12)
    assert found.id[0] != pytest.approx(found.id[1], rel=1e-2)


def test_stack_refuses_other_devices():
    with pytest.raises(lattice.LatticeError, match="can't stack a pfet at 27 C with a nfet at 27 C"):
        lattice.Lattice.stack([flat("nfet"), flat("pfet")])


@pytest.mark.parametrize("members", [[1, 0, 1], [0, 1, 0]])
def test_members_name_the_lattice_of_each_bias(members):
    single = [lattice.build(Curved(), w, l) for w, l in [(0.5, 0.2), (1.5, 0.4)]]
    stack = lattice.Lattice.stack(single)
    vgs, vds, vsb = np.array([0.7, 1.1, 0.4]), np.array([0.3, 1.5, 0.9]), np.array([0.1, 0.6, 0.0])
    found, slopes = stack.parameters(vgs, vds, vsb, members=np.array(members))
    for k, member in enumerate(members):
        alone, alone_slopes = single[member].parameters(vgs[k], vds[k], vsb[k])
        assert np.allclose(found[:, k], alone[:, 0]) and np.allclose(slopes[:, :, k], alone_slopes[:, :, 0])


def test_members_outside_the_stack_or_of_one_size_are_refused():
    stack = lattice.Lattice.stack([flat(), flat()])
    with pytest.raises(lattice.LatticeError, match="a member index is outside the stack of 2 lattices"):
        stack.parameters(np.zeros(2), 0.1, 0.0, members=np.array([0, 2]))
    with pytest.raises(lattice.LatticeError, match="members name lattices of a stack"):
        flat().parameters(np.zeros(2), 0.1, 0.0, members=np.array([0, 0]))
