import pytest

from benches import bench_skew, tools

SHEETS = {"nom": (325.0, 1.0, 48.2), "low": (277.0, 0.875, 42.1), "high": (370.0, 1.125, 55.6)}


@pytest.fixture
def kit_files(tmp_path):
    for corner, (high_po, head, generic) in SHEETS.items():
        (tmp_path / f"parameters_res_{corner}.spice").write_text(
            f"* {corner}\n"
            f".param sw_sky130_fd_pr__res_high_po_rs = {{{high_po}}}\n"
            f".param sw_poly_head_res = {{{head}}}\n"
            f".param sw_rp1 = {{{generic}}}\n"
            f".param sw_rnw = {{1700.0}}\n")
    header = (f"* tt\n.include {tmp_path}/parameters_fet_tt.spice\n"
              f".include {tmp_path}/parameters_res_nom.spice\n.temp 27\n")
    return tmp_path, header


def test_each_material_takes_its_own_corner(kit_files):
    folder, header = kit_files
    written = bench_skew.skewed_header(header, bench_skew.CASES["high_low"], folder / "case")
    text = written.read_text()
    assert "parameters_res_nom" not in text and "parameters_fet_tt" in text
    lines = bench_skew.parameter_lines(folder / "case" / "parameters_res_skewed.spice")
    assert "{370.0}" in lines["sw_sky130_fd_pr__res_high_po_rs"]
    assert "{1.125}" in lines["sw_poly_head_res"]
    assert "{42.1}" in lines["sw_rp1"]
    assert "{1700.0}" in lines["sw_rnw"]


def test_header_without_one_res_file_raises(kit_files):
    folder, header = kit_files
    with pytest.raises(tools.RunError):
        bench_skew.skewed_header(header.replace("parameters_res_nom", "parameters_other"), {}, folder / "case")
    doubled = header + f".include {folder}/parameters_res_low.spice\n"
    with pytest.raises(tools.RunError):
        bench_skew.skewed_header(doubled, {}, folder / "case")
