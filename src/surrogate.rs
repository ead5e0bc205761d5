// ----------------------------------------------------------------------------
// surrogate.rs : aged tables from fresh tables and aged ratios
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::{Result, Table};

// ----------------------------------------------------------------------------
// Interpolation
// ----------------------------------------------------------------------------

/// Interval of a sorted axis holding x, and the position within it. Points
/// past either end use the end interval, so they extrapolate linearly.
pub fn locate(axis: &[f64], x: f64) -> Result<(usize, f64)> {
    if axis.len() < 2 {
        fail!("axis of {} points cannot be interpolated", axis.len());
    }
    for pair in axis.windows(2) {
        if !(pair[1] > pair[0]) {
            fail!("axis is not strictly increasing at {}", pair[1]);
        }
    }
    let mut k = 0;
    while k + 2 < axis.len() && x > axis[k + 1] {
        k += 1;
    }
    Ok((k, (x - axis[k]) / (axis[k + 1] - axis[k])))
}

/// Bilinear lookup. Written as a start value plus steps, so a table whose
/// corners are equal returns that value exactly.
pub fn bilinear(xs: &[f64], ys: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    if values.len() != xs.len() || values.iter().any(|row| row.len() != ys.len()) {
        fail!("table shape does not match its axes");
    }
    let (i, u) = locate(xs, x)?;
    let (j, v) = locate(ys, y)?;
    let v00 = values[i][j];
    let v01 = values[i][j + 1];
    let v10 = values[i + 1][j];
    let v11 = values[i + 1][j + 1];
    let low = v00 + v * (v01 - v00);
    let high = v10 + v * (v11 - v10);
    Ok(low + u * (high - low))
}

/// Lookup of a Liberty table at a slew and load, linear in both indices.
pub fn lookup(table: &Table, slew: f64, load: f64) -> Result<f64> {
    bilinear(&table.index_1, &table.index_2, &table.values, slew, load)
}

// ----------------------------------------------------------------------------
// Aged points
// ----------------------------------------------------------------------------

/// Aged points of a table, as grid positions (slew index, load index).
/// The first set is the four corners of the slew and load grid.
pub fn corner_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    vec![(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1)]
}

/// Aged table: the fresh table times the aged-to-fresh ratio, with the
/// ratio interpolated bilinearly in log slew and log load between the aged
/// points. The points must cover a full product of slew and load indices,
/// including the grid's corners.
pub fn aged_table(fresh: &Table, aged: &[((usize, usize), f64)]) -> Result<Table> {
    let mut rows: Vec<usize> = aged.iter().map(|((i, _), _)| *i).collect();
    let mut columns: Vec<usize> = aged.iter().map(|((_, j), _)| *j).collect();
    rows.sort();
    rows.dedup();
    columns.sort();
    columns.dedup();
    let last_row = fresh.index_1.len() - 1;
    let last_column = fresh.index_2.len() - 1;
    if rows.first() != Some(&0) || rows.last() != Some(&last_row) || columns.first() != Some(&0) || columns.last() != Some(&last_column) {
        fail!("aged points do not reach the corners of the grid");
    }

    let mut ratios = vec![vec![f64::NAN; columns.len()]; rows.len()];
    for ((i, j), value) in aged {
        let (Some(r), Some(c)) = (rows.iter().position(|x| x == i), columns.iter().position(|x| x == j)) else {
            fail!("aged point ({}, {}) is off its own grid", i, j);
        };
        let twin = fresh.values[*i][*j];
        if !(twin > 0.0) || !value.is_finite() {
            fail!("aged point ({}, {}) has no usable fresh twin", i, j);
        }
        ratios[r][c] = value / twin;
    }
    if ratios.iter().flatten().any(|r| r.is_nan()) {
        fail!("aged points do not form a full product of slews and loads");
    }

    let xs: Vec<f64> = rows.iter().map(|&i| fresh.index_1[i].ln()).collect();
    let ys: Vec<f64> = columns.iter().map(|&j| fresh.index_2[j].ln()).collect();
    let mut out = fresh.clone();
    for i in 0..fresh.index_1.len() {
        for j in 0..fresh.index_2.len() {
            let ratio = bilinear(&xs, &ys, &ratios, fresh.index_1[i].ln(), fresh.index_2[j].ln())?;
            out.values[i][j] = fresh.values[i][j] * ratio;
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table {
        // corners 10, 20, 30, 50 and no two entries equal
        Table {
            index_1: vec![5.0, 10.0, 20.0],
            index_2: vec![1.0, 2.0, 4.0],
            values: vec![vec![10.0, 14.0, 20.0], vec![17.0, 22.0, 31.0], vec![30.0, 37.0, 50.0]],
        }
    }

    #[test]
    fn bilinear_off_grid_in_both_axes() {
        let t = table();
        // between 5 and 10 ps and between 1 and 2 fF
        let hand = {
            let u = (7.0 - 5.0) / 5.0;
            let v = (1.5 - 1.0) / 1.0;
            let low = 10.0 + v * (14.0 - 10.0);
            let high = 17.0 + v * (22.0 - 17.0);
            low + u * (high - low)
        };
        assert!((lookup(&t, 7.0, 1.5).unwrap() - hand).abs() < 1e-12);
        assert!((hand - 15.0).abs() < 1e-12);
    }

    #[test]
    fn bilinear_in_last_interval() {
        let t = table();
        // 15 ps and 3 fF sit in the last interval of both axes
        let hand = {
            let u = 0.5;
            let v = 0.5;
            let low = 22.0 + v * (31.0 - 22.0);
            let high = 37.0 + v * (50.0 - 37.0);
            low + u * (high - low)
        };
        assert!((lookup(&t, 15.0, 3.0).unwrap() - hand).abs() < 1e-12);
        assert!((hand - 35.0).abs() < 1e-12);
    }

    #[test]
    fn bilinear_on_grid_and_garbled_axes() {
        let t = table();
        assert_eq!(lookup(&t, 20.0, 4.0).unwrap(), 50.0);
        assert_eq!(lookup(&t, 5.0, 1.0).unwrap(), 10.0);
        let mut bad = t.clone();
        bad.index_1 = vec![5.0, 5.0, 20.0];
        assert!(lookup(&bad, 7.0, 1.5).is_err());
        bad = t.clone();
        bad.values.pop();
        assert!(lookup(&bad, 7.0, 1.5).is_err());
    }

    #[test]
    fn equal_ratios_give_exact_scale() {
        let t = table();
        let aged: Vec<_> = corner_points(3, 3).into_iter().map(|(i, j)| ((i, j), t.values[i][j])).collect();
        let out = aged_table(&t, &aged).unwrap();
        assert_eq!(out, t);
    }

    #[test]
    fn ratio_interpolated_in_logs() {
        let t = table();
        // ratios 1.1 at the smallest slew and 1.3 at the largest, any load
        let aged: Vec<_> = corner_points(3, 3)
            .into_iter()
            .map(|(i, j)| ((i, j), t.values[i][j] * if i == 0 { 1.1 } else { 1.3 }))
            .collect();
        let out = aged_table(&t, &aged).unwrap();
        // 10 ps is halfway between 5 and 20 ps in log slew
        assert!((out.values[1][1] / t.values[1][1] - 1.2).abs() < 1e-12);
        assert!((out.values[2][2] - 50.0 * 1.3).abs() < 1e-12);
    }

    #[test]
    fn aged_points_must_reach_corners() {
        let t = table();
        let aged = vec![((0, 0), 11.0), ((0, 1), 15.0), ((1, 0), 18.0), ((1, 1), 23.0)];
        assert!(aged_table(&t, &aged).is_err());
        let mut gap: Vec<_> = corner_points(3, 3).into_iter().map(|(i, j)| ((i, j), t.values[i][j])).collect();
        gap.push(((1, 1), 23.0));
        assert!(aged_table(&t, &gap).is_err());
    }
}
