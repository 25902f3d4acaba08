use std::path::PathBuf;

use ubage::liberty::pending::{deliver, left_out, parse_key, read_present, read_rows, Delivery, Key, Present};

const BASES: [&str; 4] = ["INVx1", "NAND2xp5", "NAND3xp33", "BUFx8"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn flavour(name: &str) -> Vec<String> {
    BASES.iter().map(|base| format!("{base}_ASAP7_75t_{name}")).collect()
}

fn cells() -> Vec<String> {
    ["R", "L", "SL"].iter().flat_map(|name| flavour(name)).collect()
}

fn views() -> Vec<String> {
    ["tt", "tt_eol_step", "tt_eol_dc"].iter().map(|view| view.to_string()).collect()
}

fn rows(name: &str) -> Vec<Present> {
    read_present(&case(name), &cells(), &views()).unwrap()
}

fn names(cells: &[&str], flavour: &str) -> Vec<String> {
    cells.iter().map(|base| format!("{base}_ASAP7_75t_{flavour}")).collect()
}

/// Every cell left out with the mapping cell's reason, or its own.
fn whole_out(delivery: &Delivery, mapping: &str, own: &[(&str, &str)]) {
    assert!(delivery.delivered.is_empty(), "{:?}", delivery.delivered);
    assert!(delivery.whole.as_ref().is_some_and(|whole| whole.starts_with(&format!("{mapping} is left out"))), "{:?}", delivery.whole);
    assert_eq!(delivery.left_out.len(), BASES.len());
    for (cell, reason) in &delivery.left_out {
        match own.iter().find(|(name, _)| name == cell) {
            Some((_, expected)) => assert_eq!(reason, expected),
            None => assert!(reason.contains(&format!("because {mapping} is left out")), "{cell}: {reason}"),
        }
    }
}

fn failure(name: &str, line: usize, row: &str) {
    let path = case(name);
    let message = read_present(&path, &cells(), &views()).expect_err("expected an error").to_string();
    assert!(message.starts_with(&format!("{}:{line}: ", path.display())), "{message}");
    assert!(message.contains(row), "{message}");
}

#[test]
fn present_row_drops_only_its_cell() {
    let rows = rows("pending_present.txt");
    let delivery = deliver(&flavour("R"), "tt", &rows);

    assert_eq!(delivery.delivered, names(&["INVx1", "NAND2xp5", "BUFx8"], "R"));
    assert_eq!(
        delivery.left_out,
        [("NAND3xp33_ASAP7_75t_R".to_string(), "A-Y fall delay 12 % off the reference".to_string())]
    );
    assert_eq!(delivery.whole, None);
    assert_eq!(deliver(&flavour("R"), "tt_eol_step", &rows).delivered, flavour("R"));
}

#[test]
fn other_keys_are_ignored() {
    let lines: Vec<usize> = rows("pending_present.txt").iter().map(|row| row.line).collect();
    assert_eq!(lines, [5, 6, 7, 8]);
}

#[test]
fn inverter_row_drops_its_library_in_that_view_alone() {
    let rows = rows("pending_present.txt");
    let delivery = deliver(&flavour("L"), "tt_eol_step", &rows);
    whole_out(
        &delivery,
        "INVx1_ASAP7_75t_L",
        &[
            ("INVx1_ASAP7_75t_L", "A-Y rise delay 11 % off the reference"),
            ("BUFx8_ASAP7_75t_L", "A-Y fall slew 14 % off the reference"),
        ],
    );
    assert!(delivery.whole.unwrap().ends_with("A-Y rise delay 11 % off the reference"));

    let fresh = deliver(&flavour("L"), "tt", &rows);
    assert_eq!(fresh.delivered, flavour("L"));
    assert!(fresh.left_out.is_empty() && fresh.whole.is_none());
}

#[test]
fn nand2_row_drops_its_library_in_that_view_alone() {
    let rows = rows("pending_present.txt");
    whole_out(
        &deliver(&flavour("SL"), "tt", &rows),
        "NAND2xp5_ASAP7_75t_SL",
        &[("NAND2xp5_ASAP7_75t_SL", "B-Y rise delay 9 % off the reference")],
    );
    assert_eq!(deliver(&flavour("SL"), "tt_eol_step", &rows).delivered, flavour("SL"));
}

#[test]
fn glob_rows_cover_exactly_what_they_match() {
    let rows = rows("pending_glob.txt");
    for cell in cells() {
        let buffer = cell.starts_with("BUFx8_");
        let nand3_l = cell == "NAND3xp33_ASAP7_75t_L";
        assert_eq!(left_out(&rows, &cell, "tt").map(|row| row.line), None, "{cell}");
        assert_eq!(left_out(&rows, &cell, "tt_eol_dc").map(|row| row.line), buffer.then_some(1).or(nand3_l.then_some(2)), "{cell}");
        assert_eq!(left_out(&rows, &cell, "tt_eol_step").map(|row| row.line), Some(if nand3_l { 2 } else { 3 }), "{cell}");
    }

    let view = deliver(&flavour("R"), "tt_eol_step", &rows);
    assert!(view.delivered.is_empty());
    assert_eq!(view.whole.as_deref(), Some("view tt_eol_step is left out: not built yet"));
    assert!(view.left_out.iter().all(|(_, reason)| reason == "not built yet"));
}

#[test]
fn first_row_wins_in_both_orders() {
    for (name, reason) in [
        ("pending_first.txt", "A-Y fall delay 12 % off the reference"),
        ("pending_first_swapped.txt", "C-Y rise delay 8 % off the reference"),
    ] {
        let rows = rows(name);
        let row = left_out(&rows, "NAND3xp33_ASAP7_75t_R", "tt").unwrap();
        assert_eq!((row.line, row.reason.as_str()), (1, reason), "{name}");

        // both mapping cells out: INVx1 names the library in either order
        let whole = deliver(&flavour("R"), "tt_eol_step", &rows).whole.unwrap();
        assert!(whole.starts_with("INVx1_ASAP7_75t_R is left out"), "{name}: {whole}");
    }
}

#[test]
fn bad_rows_fail_with_their_line() {
    failure("pending_unknown_cell.txt", 3, "NAND9xp1_ASAP7_75t_R/tt/present");
    failure("pending_unknown_view.txt", 3, "INVx1_ASAP7_75t_R/ff/present");
    failure("pending_glob_cell.txt", 3, "*_ASAP7_75t_SRAM/tt/present");
    failure("pending_glob_view.txt", 3, "ss_*/present");
    failure("pending_short_key.txt", 3, "NAND3xp33_ASAP7_75t_R/tt ");
    failure("pending_extra_part.txt", 3, "tt/present/extra");
    failure("pending_row_no_reason.txt", 3, "BUFx8_ASAP7_75t_R/tt/present");
    failure("pending_unknown_config.txt", 3, "project:liberty:NAND3xp33_ASAP7_75t_R/tt/present");
    failure("pending_empty_cell.txt", 3, "ubage:liberty:/tt/present");
}

#[test]
fn keys_read_as_present_or_other() {
    assert_eq!(parse_key("ubage:liberty:INVx1_ASAP7_75t_L/tt/present"), Ok(Key::Present { cell: Some("INVx1_ASAP7_75t_L"), view: "tt" }));
    assert_eq!(parse_key("ubage-lsl-methods:liberty:tt_eol_*/present"), Ok(Key::Present { cell: None, view: "tt_eol_*" }));
    assert_eq!(parse_key("ubage:arcs:INVx1_ASAP7_75t_R/tt/delay/A-Y/rise"), Ok(Key::Other));
    assert_eq!(parse_key("ubage-build:doc/guide.md"), Ok(Key::Other));
    assert_eq!(parse_key("ubage:Liberty:INVx1_ASAP7_75t_R/tt/present"), Ok(Key::Other));
    for key in ["ubage:liberty", "ubage-build:liberty:INVx1_ASAP7_75t_R/tt/present/", "signoff:liberty:tt/present"] {
        assert!(parse_key(key).is_err(), "{key}");
    }
}

#[test]
fn rows_keep_every_key_in_file_order() {
    let rows = read_rows(&case("pending_present.txt")).unwrap();
    let keys: Vec<&str> = rows.iter().map(|row| row.key.as_str()).collect();
    assert_eq!(keys[..3], ["ubage-build:sequential-cells", "ubage-budget:delay-table", "ubage:arcs:INVx1_ASAP7_75t_R/tt/delay/A-Y/rise"]);
    assert_eq!(rows.iter().filter_map(|row| row.present.as_ref().map(|present| present.line)).collect::<Vec<_>>(), [5, 6, 7, 8]);
    assert!(rows[..3].iter().all(|row| row.present.is_none()));
}

#[test]
fn missing_list_fails() {
    let path = case("pending_no_such_list.txt");
    let message = read_present(&path, &cells(), &views()).expect_err("expected an error").to_string();
    assert!(message.starts_with(&path.display().to_string()), "{message}");
}

#[test]
fn project_list_reads() {
    let bases = ["AOI22xp5", "OAI21xp5", "MAJIxp5", "XNOR2xp5", "NAND3xp33", "BUFx8", "INVx1", "NAND2xp5"];
    let flavours = ["R", "L", "SL"];
    let cells: Vec<String> = flavours.iter().flat_map(|name| names(&bases, name)).collect();
    let views: Vec<String> =
        ["tt", "tt_eol_vth", "tt_eol_step", "tt_eol_ids", "tt_eol_dc"].iter().map(|view| view.to_string()).collect();
    let rows = read_present(&root().join("signoff/pending"), &cells, &views).unwrap();

    // every cell is either delivered or listed with a reason
    for flavour in flavours {
        for view in &views {
            let delivery = deliver(&names(&bases, flavour), view, &rows);
            assert_eq!(delivery.delivered.len() + delivery.left_out.len(), bases.len(), "{flavour} {view}");
            assert!(delivery.left_out.iter().all(|(_, reason)| !reason.is_empty()));
        }
    }
}
