# ----------------------------------------------------------------------------
# test_models.py : the run's model library and its identity deck
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from weighpins.kit import pdk as kits
from weighpins.cells import sizing
from weighpins.spice import models, pool
from weighpins.spice.pool import Failure, Job, Pool, Result

from decks import rc_deck

ROOT  = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "cache"       # the sample's results, so the full library's identity run is not made again


def quiet(text):
    pass


# ----------------------------------------------------------------------------
# A small library
# ----------------------------------------------------------------------------

FILES = {
    "top.lib": """* top
.lib tt
.param corner_factor=1
.include "params.spice"
.include "dev.spice"
.lib "other.lib" extra
.endl tt
.lib ss
.param never = 1
.endl ss
""",
    "other.lib": """.lib extra
.param far = 3 ; a comment that names unused_d
.endl extra
""",
    "params.spice": """* parameters
.param
+ used_a = {used_b*2} ; note
+ used_b = 'far + 1' unused_c = 5
.param spaced = {1.0+corner_factor*0.0} + far*0
.param unused_d = 7
.param twice = 1
.param twice = 2
.option scale=1.0u
""",
    "dev.spice": """.subckt mydev d g s b
* a comment that names unused_d
.param l=1 w=1
M1 d g s b mymodel l={l} w={w}
+ delvto={used_a+spaced+twice}
.ends mydev
.model mymodel.1 nmos level=54
.model mymodel.2 nmos level=54
.model othermodel nmos level=54
.subckt otherdev a b
R1 a b {unused_d}
.ends otherdev
""",
}


def small_library(folder, changes=None):
    for name, text in {**FILES, **(changes or {})}.items():
        (folder / name).write_text(text)
    return folder / "top.lib"


def kept_text(folder, devices=("mydev",), changes=None):
    found = models.units(small_library(folder, changes), "tt")
    return "\n".join(line for unit in models.kept_units(found, devices) for line in unit.lines)


def test_parameters_followed_to_their_definitions(tmp_path):
    text = kept_text(tmp_path)
    for line in (".param used_a = {used_b*2}", ".param used_b = 'far + 1' unused_c = 5", ".param far = 3",
                 ".param spaced = {1.0+corner_factor*0.0} + far*0", ".param corner_factor=1",
                 ".model mymodel.1 nmos", ".model mymodel.2 nmos", ".option scale=1.0u", ".subckt mydev d g s b",
                 "+ delvto={used_a+spaced+twice}"):
        assert line in text
    for name in ("unused_d", "othermodel", "otherdev", "never", "a comment"):
        assert name not in text


def test_parameter_defined_twice_keeps_both_in_order(tmp_path):
    text = kept_text(tmp_path)
    assert text.index(".param twice = 1") < text.index(".param twice = 2")


def test_library_order_is_kept(tmp_path):
    text = kept_text(tmp_path)
    order = [".param corner_factor=1", ".param used_a", ".option scale", ".subckt mydev", ".param far"]
    assert [text.index(item) for item in order] == sorted(text.index(item) for item in order)


def test_statement_with_a_bare_value_line_is_kept_whole(tmp_path):
    changes = {"params.spice": FILES["params.spice"] + ".param whole = 1\n+ + used_b\n"}
    dev = FILES["dev.spice"].replace("delvto={used_a+spaced+twice}", "delvto={used_a+spaced+twice+whole}")
    text = kept_text(tmp_path, changes={**changes, "dev.spice": dev})
    assert ".param whole = 1\n+ + used_b" in text


@pytest.mark.parametrize("name, text, problem", [
    ("params.spice", ".func twice(x) {2*x}\n", r"params.spice line 1: .func is not a statement"),
    ("dev.spice", ".subckt mydev d g s b\nM1 d g s b mymodel\n", "subcircuit mydev has no .ends"),
    ("top.lib", '.lib tt\n.include "absent.spice"\n.endl tt\n', "absent.spice cannot be read"),
    ("top.lib", ".lib ff\n.endl ff\n", "has no section tt"),
    ("top.lib", ".lib tt\n.param a = 1\n", "section tt has no .endl"),
])
def test_garbled_library_fails_naming_the_file(tmp_path, name, text, problem):
    small_library(tmp_path, {name: text})
    with pytest.raises(models.ModelError, match=problem):
        models.units(tmp_path / "top.lib", "tt")


def test_device_missing_from_the_library_fails(tmp_path):
    with pytest.raises(models.ModelError, match="device nodev has no subcircuit"):
        kept_text(tmp_path, devices=("mydev", "nodev"))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_instances_of_a_netlist():
    text = (".subckt c A Y VGND VNB VPB VPWR\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
            "XR0 VGND Y sky130_fd_pr__res_generic_po w=480000u l=45000u\n"
            "X1 Y A VPWR VPB other_cell\n"
            "M2 Y A VGND VNB nmos w=1 l=1\n.ends\n")
    found = models.instances(text, "c")
    assert [(item.model, item.ports, item.parameters) for item in found] == [
        ("sky130_fd_pr__nfet_01v8", 4, ("w=420000u", "l=150000u")),
        ("sky130_fd_pr__res_generic_po", 2, ("w=480000u", "l=45000u"))]


def test_instance_with_garbled_parameters_fails():
    with pytest.raises(models.ModelError, match="c X0: cannot read the parameters"):
        models.instances("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 0.15\n", "c")


def test_run_netlists_skip_a_named_cell_without_netlist(kit_view):
    found = models.run_netlists(kit_view.kit, sizing.CELLS_FOLDER, ["sky130_fd_sc_hd__inv_1", "nokit_cell"])
    assert "nokit_cell" not in found and "wp_inv_1" in found and "sky130_fd_sc_hd__sdfxtp_1" in found


def test_run_netlists_fail_without_an_own_netlist(kit_view, tmp_path):
    with pytest.raises(kits.KitError, match="wp_.*no netlist"):
        models.run_netlists(kit_view.kit, tmp_path)


# ----------------------------------------------------------------------------
# Library of the kit
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library(kit_view):
    return models.of(kit_view.kit, kit_view.corner)


def test_special_nfet_slope_parameters_are_copied(library):
    # They are bare .param lines of the device's mismatch file, outside the corner's parameter files
    for name in ("toxe_slope", "vth0_slope", "voff_slope"):
        assert re.search(rf"(?m)^\.param sky130_fd_pr__special_nfet_01v8__{name}\s*=", library.text)
    assert any(item.model == "sky130_fd_pr__special_nfet_01v8" and "w=360000u" in item.parameters
               for item in library.instances)


def test_only_the_used_devices_are_copied(library):
    subckts = set(re.findall(r"(?m)^\.subckt\s+(\S+)", library.text))
    assert subckts == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                       "sky130_fd_pr__special_nfet_01v8"}
    assert library.devices == tuple(sorted(subckts))


def test_header_names_the_corner_and_every_source(library, kit_view):
    head = library.text.split(".lib tt")[0]
    assert "section tt" in head and "models_fet.spice sha256 " in head
    assert "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice sha256" in head
    assert library.text.rstrip().endswith(".endl tt")


def test_decks_read_the_copy_from_their_run_folder(library, kit_view):
    fields = library.fields()
    assert fields == {"models": "../../models/tt_025C_1v80.spice", "section": "tt", "models_digest": library.digest}
    job = library.identity_jobs()[1]
    assert '.lib "../../models/tt_025C_1v80.spice" tt' in job.deck and f"* models {library.digest}" in job.deck
    assert str(kit_view.kit.root) not in job.deck


def test_copy_onto_a_folder_names_the_copy(library, tmp_path):
    taken = tmp_path / "models" / library.name
    taken.mkdir(parents=True)
    with pytest.raises(IsADirectoryError) as raised:
        library.write(tmp_path)
    assert raised.value.filename == str(taken)
    assert taken.is_dir() and not list(taken.parent.glob(".*.tmp"))


def test_deck_without_a_library_fails(kit_view):
    with pytest.raises(models.ModelError, match="no model library of corner ss_100C_1v60"):
        models.of(kit_view.kit, kits.parse_corner("ss_100C_1v60"))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def outcomes(library, first, second):
    """Full and copy results whose currents are FIRST and SECOND for the first instance."""
    def result(value):
        vectors = {f"i(vd{at})": np.array([1e-4, 2e-4]) for at in range(len(library.instances))}
        vectors["i(vd0)"] = np.array([1e-4, value])
        return Result(Job("identity", "", []), {"identity_op0.raw": vectors}, "", True)
    return result(first), result(second)


@pytest.mark.parametrize("relative, fails", [(0.9e-12, False), (1.1e-12, True)])
def test_difference_just_past_the_limit(library, relative, fails):
    full, copy = outcomes(library, 2e-4, 2e-4 * (1 + relative))
    if fails:
        with pytest.raises(models.ModelError, match=re.escape(library.instances[0].label())):
            library.compare(full, copy)
    else:
        assert library.compare(full, copy) < 1e-12


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_device_is_named_in_both_orders(library, worse):
    full, copy = outcomes(library, 2e-4, 2e-4)
    for at, change in ((worse, 1e-3), (1 - worse, 1e-6)):
        copy.vectors["identity_op0.raw"][f"i(vd{at})"] = np.array([1e-4, 2e-4 * (1 + change)])
    with pytest.raises(models.ModelError, match=re.escape(library.instances[worse].label()) + r" differs.*1\.00e-03"):
        library.compare(full, copy)


def test_missing_vector_or_raw_file_fails(library):
    full, copy = outcomes(library, 2e-4, 2e-4)
    del copy.vectors["identity_op0.raw"]["i(vd1)"]
    with pytest.raises(models.ModelError, match=r"has no i\(vd1\)"):
        library.compare(full, copy)
    copy.vectors.clear()
    with pytest.raises(models.ModelError, match="wrote no identity_op0.raw"):
        library.compare(full, copy)


def test_failed_identity_run_fails(library):
    full, _ = outcomes(library, 2e-4, 2e-4)
    with pytest.raises(models.ModelError, match="failed on the copy: Undefined parameter"):
        library.compare(full, Failure(Job("identity", "", []), "Undefined parameter"))


def test_points_of_another_count_fail(library):
    full, copy = outcomes(library, 2e-4, 2e-4)
    copy.vectors["identity_op0.raw"]["i(vd0)"] = np.array([1e-4, 2e-4, 3e-4])
    with pytest.raises(models.ModelError, match="3 points against 2"):
        library.compare(full, copy)


@pytest.mark.parametrize("full_points, copy_points, which", [(0, 0, "full library"), (0, 2, "full library"),
                                                             (2, 0, "copy")])
def test_identity_run_without_points_fails(library, full_points, copy_points, which):
    full, copy = outcomes(library, 2e-4, 2e-4)
    for outcome, points in ((full, full_points), (copy, copy_points)):
        outcome.vectors["identity_op0.raw"]["i(vd0)"] = np.array([1e-4, 2e-4][:points])
    label = re.escape(library.instances[0].label())
    with pytest.raises(models.ModelError, match=rf"{label} in identity_op0\.raw: the {which} wrote no point"):
        library.compare(full, copy)


@pytest.mark.parametrize("which", ["full library", "copy"])
def test_current_that_is_not_a_number_fails(library, which):
    full, copy = outcomes(library, 2e-4, 2e-4)
    (full if which == "full library" else copy).vectors["identity_op0.raw"]["i(vd0)"] = np.array([1e-4, np.nan])
    label = re.escape(library.instances[0].label())
    with pytest.raises(models.ModelError, match=rf"{label} in identity_op0\.raw: the {which} wrote nan"):
        library.compare(full, copy)


# ----------------------------------------------------------------------------
# Identity runs in ngspice
# ----------------------------------------------------------------------------

def checked(library, folder):
    with Pool(folder, workers=2, say=quiet, cache=CACHE) as runs:
        runs.check_models([Job("reader", "", [], models=library)])
        return runs.counts


def test_identity_passes_at_tt(library, tmp_path):
    counts = checked(library, tmp_path)
    assert counts.decks == 2 and counts.failed == 0
    assert (tmp_path / "models" / "tt_025C_1v80.spice").read_text() == library.text


def test_identity_passes_at_ss(kit_view, tmp_path):
    # DR-31: a copy without special_nfet_01v8's slope parameters stopped at ss. The sample does not run ss, so
    # the full library's run is made here.
    corner = kits.parse_corner("ss_100C_1v60")
    slow = models.library(kit_view.kit, corner, models.run_netlists(kit_view.kit, sizing.CELLS_FOLDER))
    assert "sky130_fd_pr__special_nfet_01v8" in slow.devices
    counts = checked(slow, tmp_path)
    assert counts.decks == 2 and counts.failed == 0


def without(library, pattern, replacement=""):
    text, count = re.subn(pattern, replacement, library.text, count=1, flags=re.M | re.S)
    assert count == 1
    return dataclasses.replace(library, text=text)


def test_identity_fails_on_a_copy_without_a_used_parameter(library, tmp_path):
    broken = without(library, r"^\.param sky130_fd_pr__special_nfet_01v8__toxe_slope\s*=.*?\n")
    with pytest.raises(models.ModelError, match="failed on the copy.*sky130_fd_pr__special_nfet_01v8__toxe_slope"):
        checked(broken, tmp_path)


def test_identity_fails_on_a_copy_without_a_device(library, tmp_path):
    broken = without(library, r"^\.subckt\s+sky130_fd_pr__special_nfet_01v8\b.*?^\.ends[^\n]*\n")
    with pytest.raises(models.ModelError, match="failed on the copy"):
        checked(broken, tmp_path)


def test_identity_fails_on_a_changed_value_naming_the_device(library, tmp_path):
    broken = without(library, r"^(\.param sw_vth0_sky130_fd_pr__nfet_01v8 = \{)0\.0", r"\g<1>0.01")
    with pytest.raises(models.ModelError, match=r"sky130_fd_pr__nfet_01v8 w=\S+ l=\S+.* differs from the full library"):
        checked(broken, tmp_path)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class SmallLibrary:
    """A stand-in for a model library whose identity deck is a small RC deck."""
    name: str
    digest: str
    text: str = "* copy\n"
    compared: int = 0

    def write(self, build):
        path = Path(build) / models.FOLDER / self.name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text)
        return path

    def identity_jobs(self):
        deck = rc_deck(["tran 1p 10p", "write out.raw v(out)", "echo WP_DONE"])
        return Job("identity full", deck, ["out.raw"]), Job("identity copy", deck, ["out.raw"])

    def compare(self, full, copy):
        assert isinstance(full, Result) and isinstance(copy, Result)
        self.compared += 1


def test_identity_runs_once_a_pool_and_the_file_is_rewritten(tmp_path):
    library = SmallLibrary("tt_025C_1v80.spice", "a" * 64)
    with Pool(tmp_path, workers=1, say=quiet) as runs:
        runs.check_models([Job("one", "", [], models=library), Job("two", "", [], models=library)])
        (tmp_path / "models" / library.name).write_text("* another bench's copy\n")
        runs.check_models([Job("three", "", [], models=library)])
    assert library.compared == 1
    assert (tmp_path / "models" / library.name).read_text() == library.text


def test_two_libraries_of_one_name_in_a_round_fail(tmp_path):
    first, second = SmallLibrary("tt_025C_1v80.spice", "a" * 64), SmallLibrary("tt_025C_1v80.spice", "b" * 64)
    with Pool(tmp_path, workers=1, say=quiet) as runs:
        with pytest.raises(pool.BuildError, match="two model libraries of the same name tt_025C_1v80.spice"):
            runs.check_models([Job("one", "", [], models=first), Job("two", "", [], models=second)])
