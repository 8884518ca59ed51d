"""The kit's MOS junction formula, shared by the generators: as, ad, ps, pd of a device of total
width w and ng fingers, as sg13g2_moshv_mod.lib computes them from the diffusion lengths z1, z2."""

Z_M = (0.34e-6, 0.38e-6)  # z1, z2 in metres
Z_UM = (0.34, 0.38)       # the same in micrometres


def junction(w, ng, z=Z_M):
    """as, ad, ps, pd in the units of w and z."""
    z1, z2 = z
    wf = w / ng
    if ng % 2 == 1:
        a = wf * (z1 + (ng - 1) / 2 * z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return a, a, p, p
    as_ = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    ad = wf * z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    pd = (wf + z2) * ng
    return as_, ad, ps, pd
