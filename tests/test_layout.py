import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LABELS = set("vdd vss inp inn outp outn vcm ibn ibp gx gy g1x g1y cms cmg".split())

READ = """
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.top_cells()
assert len(top) == 1, [c.name for c in top]
print("TOP", top[0].name)
for li in ly.layer_indexes():
    for s in top[0].shapes(li).each():
        if s.is_text():
            info = ly.get_info(li)
            print("TEXT", s.text.string, info.layer, info.datatype)
"""


def test_make_layout_in_clean_tree(tmp_path):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    tree = tmp_path / "tree"
    for f in files:
        dst = tree / f
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(os.path.join(ROOT, f), dst)
    png = tree / "doc" / "img" / "nl_input_layout.png"
    png.unlink()
    run = subprocess.run(["make", "layout"], cwd=tree, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    gds = tree / "build" / "gds" / "nl_input.gds"
    assert gds.is_file() and png.is_file()
    assert png.stat().st_size < 200_000
    script = tmp_path / "read.py"
    script.write_text(READ)
    out = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", "gds=%s" % gds],
                         capture_output=True, text=True, check=True).stdout.split("\n")
    assert "TOP nl_input" in out
    texts = {}
    for line in out:
        if line.startswith("TEXT"):
            _, name, layer, dtype = line.split()
            texts[name] = (int(layer), int(dtype))
    missing = LABELS - set(texts)
    assert not missing, missing
    # every label on Metal1's text layer, where Magic reads it as a port
    assert all(texts[n] == (8, 25) for n in LABELS), texts
