use std::collections::BTreeMap;
use std::path::PathBuf;

use ubage::characterise::setup::{grid_additions, merge_points, setup, setup_view, ExtraPoints, GridAddition, NetlistFile};
use ubage::kit::{self, Grid};

const VIEWS: [&str; 4] = ["tt_eol_vth", "tt_eol_step", "tt_eol_ids", "tt_eol_dc"];

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ubage-grid-{}-{}", std::process::id(), test));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn grid() -> Grid {
    Grid { template: "delay_template_7x7_x1".into(), index_1: vec![5.0, 10.0, 20.0, 40.0], index_2: vec![0.36, 0.72, 1.44] }
}

fn points(index_1: &[f64], index_2: &[f64]) -> ExtraPoints {
    ExtraPoints { index_1: index_1.to_vec(), index_2: index_2.to_vec() }
}

#[test]
fn added_points_are_merged_in_order() {
    let merged = merge_points(&grid(), &points(&[30.0, 7.5], &[1.0]), "X").unwrap();
    assert_eq!(merged.index_1, vec![5.0, 7.5, 10.0, 20.0, 30.0, 40.0]);
    assert_eq!(merged.index_2, vec![0.36, 0.72, 1.0, 1.44]);
    assert_eq!(merge_points(&grid(), &ExtraPoints::default(), "X").unwrap(), grid());

    // just inside the last interval, and just past either end
    assert!(merge_points(&grid(), &points(&[39.999], &[]), "X").is_ok());
    for bad in [40.0, 40.001, 5.0, 4.999, f64::NAN, f64::INFINITY] {
        let message = merge_points(&grid(), &points(&[bad], &[]), "X").unwrap_err().0;
        assert!(message.contains("cell X") && message.contains("index_1"), "{message}");
    }
    let message = merge_points(&grid(), &points(&[], &[0.72]), "X").unwrap_err().0;
    assert!(message.contains("already on the grid"), "{message}");
    assert!(merge_points(&grid(), &points(&[20.0], &[]), "X").is_err());
}

#[test]
fn additions_are_read_by_base_cell_for_any_flavour() {
    let cells: Vec<String> = ["NAND2xp5", "INVx1"].map(String::from).to_vec();
    let mut table = BTreeMap::new();
    table.insert(
        "NAND2xp5".to_string(),
        GridAddition { index_1: vec![240.0], index_2: vec![], reason: "signoff found 6.1 % between 160 and 320 ps".into() },
    );
    for flavour in ["R", "L", "SL"] {
        let (extra, notes) = grid_additions(&table, &cells, &cells, flavour).unwrap();
        let cell = format!("NAND2xp5_ASAP7_75t_{flavour}");
        assert_eq!(extra[&cell], points(&[240.0], &[]));
        assert_eq!(extra.len(), 1);
        assert!(notes[&cell].contains("index_1 240 ps") && notes[&cell].contains("6.1 %"), "{}", notes[&cell]);
    }

    // a cell left out of this build gets nothing, and a bad table fails
    let (extra, _) = grid_additions(&table, &cells, &["INVx1".to_string()], "R").unwrap();
    assert!(extra.is_empty());
    let mut unknown = table.clone();
    unknown.insert("nokit_INV".into(), GridAddition { index_1: vec![7.5], index_2: vec![], reason: "r".into() });
    assert!(grid_additions(&unknown, &cells, &cells, "R").unwrap_err().0.contains("nokit_INV"));
    let mut empty = table.clone();
    empty.insert("INVx1".into(), GridAddition { index_1: vec![], index_2: vec![], reason: "r".into() });
    assert!(grid_additions(&empty, &cells, &cells, "R").unwrap_err().0.contains("adds no point"));
    let mut silent = table;
    silent.insert("INVx1".into(), GridAddition { index_1: vec![7.5], index_2: vec![], reason: " ".into() });
    assert!(grid_additions(&silent, &cells, &cells, "R").unwrap_err().0.contains("no reason"));
}

#[test]
fn a_point_added_once_is_in_every_view_of_the_cell() {
    let folder = scratch("views");
    let kit = kit::locate("R").expect("kit");
    let cell = "NAND2xp5_ASAP7_75t_R";
    let extra = points(&[240.0], &[2.0]);

    let fresh = setup_view(cell, &kit, &folder.join("tt"), NetlistFile::Fresh, &extra).unwrap();
    assert!(fresh.grid.index_1.contains(&240.0) && fresh.grid.index_2.contains(&2.0));
    let plain = setup(cell, &kit, &folder.join("plain")).unwrap();
    assert_eq!(fresh.grid.index_1.len(), plain.grid.index_1.len() + 1);

    // the aged views read a netlist that `ubage age` would have written
    let netlist = std::fs::read_to_string(folder.join("tt").join(format!("{cell}.sp"))).unwrap();
    for view in VIEWS {
        std::fs::create_dir_all(folder.join(view)).unwrap();
        std::fs::write(folder.join(view).join(format!("{cell}.sp")), &netlist).unwrap();
        let aged = setup_view(cell, &kit, &folder.join(view), NetlistFile::Aged, &extra).unwrap();
        assert_eq!(aged.grid, fresh.grid, "{view}");
    }
}

#[test]
fn an_aged_view_needs_its_own_cells_netlist() {
    let folder = scratch("aged");
    let kit = kit::locate("R").expect("kit");
    let none = ExtraPoints::default();

    let missing = setup_view("INVx1_ASAP7_75t_R", &kit, &folder.join("tt_eol_step"), NetlistFile::Aged, &none).unwrap_err().0;
    assert!(missing.contains("no aged netlist") && missing.contains("ubage age"), "{missing}");

    // another cell's netlist under this cell's name
    setup("NAND2xp5_ASAP7_75t_R", &kit, &folder.join("tt")).unwrap();
    let other = std::fs::read_to_string(folder.join("tt").join("NAND2xp5_ASAP7_75t_R.sp")).unwrap();
    std::fs::create_dir_all(folder.join("tt_eol_step")).unwrap();
    std::fs::write(folder.join("tt_eol_step").join("INVx1_ASAP7_75t_R.sp"), &other).unwrap();
    let wrong = setup_view("INVx1_ASAP7_75t_R", &kit, &folder.join("tt_eol_step"), NetlistFile::Aged, &none).unwrap_err().0;
    assert!(wrong.contains("does not name cell INVx1_ASAP7_75t_R"), "{wrong}");
}
