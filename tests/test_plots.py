# gm/ID plots

from lerk_sizer import plots

DEVICE = "sg13_hv_nmos"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_plot_names_its_generator(tmp_path, typical_tables):
    print(f"plotting {DEVICE} into {tmp_path}")
    path = plots.write_plot(DEVICE, tmp_path)
    assert path == tmp_path / f"gm_id_{DEVICE}.png"
    content = path.read_bytes()
    assert content.startswith(PNG_SIGNATURE)
    assert plots.METADATA["Software"].encode() in content
