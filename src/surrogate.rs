// ----------------------------------------------------------------------------
// surrogate.rs : aged tables and wire delays from fresh tables
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use nalgebra::{DMatrix, DVector};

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

fn blend(low: f64, high: f64, t: f64) -> f64 {
    low + t * (high - low)
}

/// Bilinear lookup. Written as a start value plus steps, so a table whose
/// corners are equal returns that value exactly.
pub fn bilinear(xs: &[f64], ys: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    if values.len() != xs.len() || values.iter().any(|row| row.len() != ys.len()) {
        fail!("table shape does not match its axes");
    }
    let (i, u) = locate(xs, x)?;
    let (j, v) = locate(ys, y)?;
    let low = blend(values[i][j], values[i][j + 1], v);
    let high = blend(values[i + 1][j], values[i + 1][j + 1], v);
    Ok(blend(low, high, u))
}

/// Trilinear lookup, `values[i][j][k]` at `xs[i]`, `ys[j]`, `zs[k]`, with the
/// end intervals extrapolating as in `bilinear`.
#[allow(clippy::too_many_arguments)]
pub fn trilinear(xs: &[f64], ys: &[f64], zs: &[f64], values: &[Vec<Vec<f64>>], x: f64, y: f64, z: f64) -> Result<f64> {
    let fits = values.len() == xs.len()
        && values.iter().all(|plane| plane.len() == ys.len() && plane.iter().all(|row| row.len() == zs.len()));
    if !fits {
        fail!("table shape does not match its axes");
    }
    let (i, u) = locate(xs, x)?;
    let (j, v) = locate(ys, y)?;
    let (k, w) = locate(zs, z)?;
    let plane = |p: &[Vec<f64>]| {
        let low = blend(p[j][k], p[j][k + 1], w);
        let high = blend(p[j + 1][k], p[j + 1][k + 1], w);
        blend(low, high, v)
    };
    Ok(blend(plane(&values[i]), plane(&values[i + 1]), u))
}

/// Lookup of a Liberty table at a slew and load, linear in both indices.
pub fn lookup(table: &Table, slew: f64, load: f64) -> Result<f64> {
    bilinear(&table.index_1, &table.index_2, &table.values, slew, load)
}

/// Piecewise-linear value on a sorted axis, held at the end values outside
/// it. An axis of one point gives a constant.
fn held(axis: &[f64], values: &[f64], x: f64) -> f64 {
    let last = axis.len() - 1;
    if x <= axis[0] {
        return values[0];
    }
    if x >= axis[last] {
        return values[last];
    }
    let k = axis.partition_point(|&a| a <= x) - 1;
    blend(values[k], values[k + 1], (x - axis[k]) / (axis[k + 1] - axis[k]))
}

fn linear(axis: &[f64], values: &[f64], x: f64) -> Result<f64> {
    let (k, t) = locate(axis, x)?;
    Ok(blend(values[k], values[k + 1], t))
}

// ----------------------------------------------------------------------------
// Aged points
// ----------------------------------------------------------------------------

pub const LUMPED_STAGES: usize = 5;
pub const WIRE_STAGES: usize = 3;

/// Aged points of a table, as grid positions (slew index, load index).
/// The first set is the four corners of the slew and load grid.
pub fn corner_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    vec![(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1)]
}

fn add(points: &mut Vec<(usize, usize)>, point: (usize, usize)) {
    if !points.contains(&point) {
        points.push(point);
    }
}

fn staged_grid(slews: usize, loads: usize) -> Result<()> {
    if slews < 2 || loads < 2 {
        fail!("a grid of {} slews and {} loads is too small for aged points", slews, loads);
    }
    Ok(())
}

/// Lumped aged points of an escalation stage, each stage holding the points
/// of the one before. The middle index is half the axis length.
pub fn lumped_stage(slews: usize, loads: usize, stage: usize) -> Result<Vec<(usize, usize)>> {
    if stage >= LUMPED_STAGES {
        fail!("lumped stage {} is past the last stage {}", stage, LUMPED_STAGES - 1);
    }
    staged_grid(slews, loads)?;
    let (middle_slew, last_slew) = (slews / 2, slews - 1);
    let (middle_load, last_load) = (loads / 2, loads - 1);

    // Corners
    let mut points = corner_points(slews, loads);

    // Three by three
    if stage >= 1 {
        for i in [0, middle_slew, last_slew] {
            for j in [0, middle_load, last_load] {
                add(&mut points, (i, j));
            }
        }
    }

    // Middle load column
    if stage >= 2 {
        for i in 0..slews {
            add(&mut points, (i, middle_load));
        }
    }

    // End load columns
    if stage >= 3 {
        for i in 0..slews {
            add(&mut points, (i, 0));
            add(&mut points, (i, last_load));
        }
    }

    // Second and second-to-last load columns, where the ratio still bends
    // at large slews
    if stage >= 4 {
        for i in 0..slews {
            add(&mut points, (i, 1.min(last_load)));
            add(&mut points, (i, last_load.saturating_sub(1)));
        }
    }
    Ok(points)
}

/// Slew and load positions of the aged wire points of a stage. The caller
/// runs each position at every aged wire length.
pub fn wire_stage(slews: usize, loads: usize, stage: usize) -> Result<Vec<(usize, usize)>> {
    if stage >= WIRE_STAGES {
        fail!("wire stage {} is past the last stage {}", stage, WIRE_STAGES - 1);
    }
    staged_grid(slews, loads)?;
    let last_slew = slews - 1;
    let (middle_load, last_load) = (loads / 2, loads - 1);

    let mut points = vec![(0, 0)];
    if stage >= 1 {
        add(&mut points, (0, middle_load));
        add(&mut points, (0, last_load));
    }
    if stage >= 2 {
        for j in [0, middle_load, last_load] {
            add(&mut points, (last_slew, j));
        }
    }
    Ok(points)
}

// ----------------------------------------------------------------------------
// Aged tables
// ----------------------------------------------------------------------------

fn ratios(fresh: &Table, aged: &[((usize, usize), f64)]) -> Result<Ratios> {
    let slews = fresh.index_1.len();
    let loads = fresh.index_2.len();
    if slews == 0 || loads == 0 || fresh.values.len() != slews || fresh.values.iter().any(|row| row.len() != loads) {
        fail!("table shape does not match its axes");
    }
    if fresh.index_1.iter().chain(&fresh.index_2).any(|&index| !(index > 0.0)) {
        fail!("table indices must be positive to be taken in logs");
    }

    // Ratios by load column
    let mut columns: BTreeMap<usize, Vec<(usize, f64)>> = BTreeMap::new();
    for &((i, j), value) in aged {
        if i >= slews || j >= loads {
            fail!("aged point ({}, {}) is off the {} x {} grid", i, j, slews, loads);
        }
        let twin = fresh.values[i][j];
        if !(twin > 0.0) || !value.is_finite() {
            fail!("aged point ({}, {}) has no usable fresh twin", i, j);
        }
        let column = columns.entry(j).or_default();
        if column.iter().any(|&(row, _)| row == i) {
            fail!("aged point ({}, {}) is given twice", i, j);
        }
        column.push((i, value / twin));
    }
    if !columns.contains_key(&0) || !columns.contains_key(&(loads - 1)) {
        fail!("aged points do not reach the first and last load columns");
    }
    for (j, column) in columns.iter_mut() {
        column.sort_by_key(|&(row, _)| row);
        if column[0].0 != 0 || column[column.len() - 1].0 != slews - 1 {
            fail!("aged points of load column {} do not reach the first and last slew", j);
        }
    }

    let log_loads: Vec<f64> = fresh.index_2.iter().map(|c| c.ln()).collect();
    let mut out = Ratios { loads: Vec::new(), columns: Vec::new() };
    for (j, column) in columns {
        out.loads.push(log_loads[j]);
        out.columns.push((column.iter().map(|&(row, _)| fresh.index_1[row].ln()).collect(), column.iter().map(|&(_, ratio)| ratio).collect()));
    }
    Ok(out)
}

/// Aged-to-fresh ratios of the aged points, column by column.
struct Ratios {
    loads: Vec<f64>,
    columns: Vec<(Vec<f64>, Vec<f64>)>,
}

impl Ratios {
    /// Along log slew in each column, then across log load.
    fn at(&self, log_slew: f64, log_load: f64) -> Result<f64> {
        let mut across = Vec::with_capacity(self.columns.len());
        for (axis, ratios) in &self.columns {
            across.push(linear(axis, ratios, log_slew)?);
        }
        linear(&self.loads, &across, log_load)
    }
}

/// Aged table: the fresh table times the aged-to-fresh ratio. The ratio is
/// taken linearly in log slew over the aged rows of each aged load column,
/// then linearly in log load between those columns. The first and last load
/// columns must be present, and every present column must hold the first and
/// last slew.
pub fn aged_table(fresh: &Table, aged: &[((usize, usize), f64)]) -> Result<Table> {
    let ratios = ratios(fresh, aged)?;
    let mut out = fresh.clone();
    for (i, row) in out.values.iter_mut().enumerate() {
        for (j, value) in row.iter_mut().enumerate() {
            *value *= ratios.at(fresh.index_1[i].ln(), fresh.index_2[j].ln())?;
        }
    }
    Ok(out)
}

/// Ratio of the same interpolation at any slew and load, for points off
/// the grid.
pub fn ratio_at(fresh: &Table, aged: &[((usize, usize), f64)], slew: f64, load: f64) -> Result<f64> {
    if !(slew > 0.0 && load > 0.0) {
        fail!("ratio asked for at {} ps and {} fF", slew, load);
    }
    ratios(fresh, aged)?.at(slew.ln(), load.ln())
}

// ----------------------------------------------------------------------------
// Driver
// ----------------------------------------------------------------------------

/// Driver at one slew, a straight line of delay against load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Driver {
    pub req_kohm: f64,
    pub intrinsic_ps: f64,
}

/// Slew row, share towards the next row and load interval of a driver.
fn driver_place(table: &Table, slew: f64, load: f64) -> Result<(usize, f64, usize)> {
    if table.values.len() != table.index_1.len() || table.values.iter().any(|row| row.len() != table.index_2.len()) {
        fail!("table shape does not match its axes");
    }
    if !slew.is_finite() || !load.is_finite() {
        fail!("driver asked at {} ps and {} fF", slew, load);
    }
    let (i, u) = locate(&table.index_1, slew)?;
    let (j, _) = locate(&table.index_2, load)?;
    Ok((i, u, j))
}

/// Driver line through the delays at the two table loads around `load`,
/// each taken linearly in slew. A load past the last index uses the last
/// interval, as does the table lookup.
pub fn driver(table: &Table, slew: f64, load: f64) -> Result<Driver> {
    let (i, u, j) = driver_place(table, slew, load)?;
    let delay = |column: usize| blend(table.values[i][column], table.values[i + 1][column], u);

    let low_load = table.index_2[j];
    let req = (delay(j + 1) - delay(j)) / (table.index_2[j + 1] - low_load);
    if !(req > 0.0 && req.is_finite()) {
        fail!("driver resistance at {} ps and {} fF is {} kohm, not positive", slew, load, req);
    }
    Ok(Driver { req_kohm: req, intrinsic_ps: delay(j) - req * low_load })
}

/// Least-squares line of delay against load, as (slope, intercept).
pub fn fit_line(loads: &[f64], delays: &[f64]) -> Result<(f64, f64)> {
    if loads.len() != delays.len() {
        fail!("{} loads for {} delays", loads.len(), delays.len());
    }
    if loads.len() < 2 {
        fail!("a driver line needs two loads or more, not {}", loads.len());
    }
    if loads.iter().chain(delays).any(|v| !v.is_finite()) {
        fail!("a driver line needs finite loads and delays");
    }
    let design = DMatrix::from_fn(loads.len(), 2, |row, column| if column == 0 { loads[row] } else { 1.0 });
    let target = DVector::from_column_slice(delays);
    let normal = design.transpose() * &design;
    let Some(inverse) = normal.try_inverse() else {
        fail!("a driver line needs two different loads");
    };
    let solution = inverse * design.transpose() * target;
    Ok((solution[0], solution[1]))
}

/// Driver fitted over the neighbouring loads of each slew row: the load
/// interval around `load` and one load past each end where the table has
/// one, then taken linearly in slew.
pub fn driver_fitted(table: &Table, slew: f64, load: f64) -> Result<Driver> {
    let (i, u, j) = driver_place(table, slew, load)?;
    let columns = j.saturating_sub(1)..(j + 3).min(table.index_2.len());
    let loads = &table.index_2[columns.clone()];
    let (low, high) = (fit_line(loads, &table.values[i][columns.clone()])?, fit_line(loads, &table.values[i + 1][columns])?);
    let req = blend(low.0, high.0, u);
    if !(req > 0.0 && req.is_finite()) {
        fail!("fitted driver resistance at {} ps and {} fF is {} kohm, not positive", slew, load, req);
    }
    Ok(Driver { req_kohm: req, intrinsic_ps: blend(low.1, high.1, u) })
}

// ----------------------------------------------------------------------------
// Wire prediction
// ----------------------------------------------------------------------------

/// Total resistance and capacitance of a wire.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WireRc {
    pub resistance_kohm: f64,
    pub capacitance_ff: f64,
}

/// Share of the driver slowdown seen on a wire path, eq. 4 of "Impact of
/// Interconnect Length on BTI and HCI Induced Frequency Degradation",
/// section IV-A.
pub fn alpha(req_aged_kohm: f64, wire: &WireRc, load_ff: f64) -> f64 {
    let local = req_aged_kohm * (wire.capacitance_ff + load_ff);
    let far = wire.resistance_kohm * (wire.capacitance_ff / 2.0 + load_ff);
    local / (local + far)
}

/// Fractional slowdowns of the interconnect path (eq. 2) and the logic path
/// (eq. 3). The logic path is reduced to dReq / Req' so it holds at zero
/// load.
pub fn path_slowdowns(req_kohm: f64, req_aged_kohm: f64, wire: &WireRc, load_ff: f64) -> (f64, f64) {
    let shift = req_aged_kohm - req_kohm;
    let total = wire.capacitance_ff + load_ff;
    let spread = req_aged_kohm * total + wire.resistance_kohm * (wire.capacitance_ff / 2.0 + load_ff);
    let interconnect = shift * total / spread;
    let logic = shift / req_aged_kohm;
    (interconnect, logic)
}

/// Alpha as the ratio of the two path slowdowns (eq. 2 over eq. 3).
pub fn alpha_from_paths(req_kohm: f64, req_aged_kohm: f64, wire: &WireRc, load_ff: f64) -> Result<f64> {
    let (interconnect, logic) = path_slowdowns(req_kohm, req_aged_kohm, wire, load_ff);
    if !interconnect.is_finite() || !logic.is_finite() {
        fail!("path slowdowns {} and {} are not finite", interconnect, logic);
    }
    if logic == 0.0 {
        fail!("alpha is undefined without a driver shift ({} kohm both fresh and aged)", req_kohm);
    }
    Ok(interconnect / logic)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WirePrediction {
    pub alpha: f64,
    pub x: f64,
    pub aged_ps: f64,
}

/// Aged delay through a wire from the simulated fresh delay with that wire.
/// The drivers are read from the lumped tables at the driver's total load
/// (load plus wire capacitance).
pub fn predict_wire(fresh_ps: f64, fresh: &Driver, aged: &Driver, wire: &WireRc, load_ff: f64) -> Result<WirePrediction> {
    if !(fresh.req_kohm > 0.0) || !(aged.req_kohm > 0.0) {
        fail!("driver resistances {} and {} kohm must both be positive", fresh.req_kohm, aged.req_kohm);
    }
    let alpha = alpha(aged.req_kohm, wire, load_ff);
    let x = alpha * (aged.req_kohm - fresh.req_kohm) / aged.req_kohm;
    if !(x < 1.0) {
        fail!("wire slowdown {} at {} fF is not below 1", x, load_ff);
    }
    let intrinsic_shift = aged.intrinsic_ps - fresh.intrinsic_ps;
    let aged_ps = fresh_ps + intrinsic_shift + (fresh_ps - fresh.intrinsic_ps) * x / (1.0 - x);
    Ok(WirePrediction { alpha, x, aged_ps })
}

// ----------------------------------------------------------------------------
// Wire residual
// ----------------------------------------------------------------------------

/// Simulated less predicted aged delay at one wire point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ResidualPoint {
    pub slew: f64,
    pub load: f64,
    pub length: f64,
    pub value: f64,
}

fn distinct(values: impl Iterator<Item = f64>) -> Result<Vec<f64>> {
    let mut axis: Vec<f64> = values.collect();
    if axis.iter().any(|v| !v.is_finite()) {
        fail!("residual point has a coordinate that is not finite");
    }
    axis.sort_by(|a, b| a.total_cmp(b));
    axis.dedup();
    Ok(axis)
}

/// Residual in wire length: straight from zero to the shorter aged length,
/// straight on to the longer one, and held past it.
pub fn length_residual(lengths: &[f64], values: &[f64], length: f64) -> Result<f64> {
    if lengths.len() != values.len() {
        fail!("the residual in length has {} lengths for {} values", lengths.len(), values.len());
    }
    let ([short, long], [at_short, at_long]) = (lengths, values) else {
        fail!("the residual in length needs two aged lengths, not {}", lengths.len());
    };
    if !(*short > 0.0 && long > short && long.is_finite()) {
        fail!("the residual in length needs two different positive lengths, not {} and {} um", short, long);
    }
    Ok(held(&[0.0, *short, *long], &[0.0, *at_short, *at_long], length))
}

/// Residual at a slew, load and wire length. In length it runs through zero
/// and the two aged lengths. In log slew and log load it is linear between
/// the given values and held at the end values outside them.
pub fn residual(points: &[ResidualPoint], slew: f64, load: f64, length: f64) -> Result<f64> {
    if points.is_empty() {
        return Ok(0.0);
    }
    if !(slew > 0.0 && slew.is_finite() && load > 0.0 && load.is_finite() && length >= 0.0 && length.is_finite()) {
        fail!("residual asked at {} ps, {} fF and {} um", slew, load, length);
    }

    // Product grid
    let slews = distinct(points.iter().map(|p| p.slew))?;
    let loads = distinct(points.iter().map(|p| p.load))?;
    let lengths = distinct(points.iter().map(|p| p.length))?;
    if !(slews[0] > 0.0 && loads[0] > 0.0) {
        fail!("residual points need positive slews and loads");
    }
    if !(lengths[0] > 0.0) {
        fail!("residual points need positive wire lengths, not {} um", lengths[0]);
    }
    let mut grid = vec![vec![vec![f64::NAN; lengths.len()]; loads.len()]; slews.len()];
    for p in points {
        if !p.value.is_finite() {
            fail!("residual at {} ps, {} fF and {} um is not finite", p.slew, p.load, p.length);
        }
        let a = slews.partition_point(|&s| s < p.slew);
        let b = loads.partition_point(|&c| c < p.load);
        let c = lengths.partition_point(|&l| l < p.length);
        if !grid[a][b][c].is_nan() {
            fail!("residual at {} ps, {} fF and {} um is given twice", p.slew, p.load, p.length);
        }
        grid[a][b][c] = p.value;
    }
    if points.len() != slews.len() * loads.len() * lengths.len() {
        fail!(
            "{} residual points do not form a full product of {} slews, {} loads and {} lengths",
            points.len(), slews.len(), loads.len(), lengths.len()
        );
    }

    // Length, then log load, then log slew
    let log_loads: Vec<f64> = loads.iter().map(|c| c.ln()).collect();
    let log_slews: Vec<f64> = slews.iter().map(|s| s.ln()).collect();
    let mut by_slew = Vec::with_capacity(slews.len());
    for plane in &grid {
        let by_load = plane.iter().map(|row| length_residual(&lengths, row, length)).collect::<Result<Vec<f64>>>()?;
        by_slew.push(held(&log_loads, &by_load, load.ln()));
    }
    Ok(held(&log_slews, &by_slew, slew.ln()))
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

    // ------------------------------------------------------------------------
    // Trilinear lookup
    // ------------------------------------------------------------------------

    fn cube() -> (Vec<f64>, Vec<f64>, Vec<f64>, Vec<Vec<Vec<f64>>>) {
        let values = vec![
            vec![vec![3.0, 4.5, 7.0], vec![5.5, 6.25, 9.0], vec![8.0, 10.5, 12.75]],
            vec![vec![13.0, 15.5, 16.25], vec![17.5, 19.0, 22.5], vec![21.0, 24.75, 27.5]],
            vec![vec![29.0, 31.5, 36.0], vec![33.25, 38.0, 41.5], vec![40.0, 44.5, 50.0]],
        ];
        (vec![1.0, 2.0, 4.0], vec![10.0, 20.0, 30.0], vec![0.5, 1.0, 3.0], values)
    }

    /// Sum over the eight corners of a cell, each weighted by its share.
    fn corner_sum(values: &[Vec<Vec<f64>>], cell: (usize, usize, usize), at: (f64, f64, f64)) -> f64 {
        let mut sum = 0.0;
        for a in 0..2 {
            for b in 0..2 {
                for c in 0..2 {
                    let wx = if a == 1 { at.0 } else { 1.0 - at.0 };
                    let wy = if b == 1 { at.1 } else { 1.0 - at.1 };
                    let wz = if c == 1 { at.2 } else { 1.0 - at.2 };
                    sum += wx * wy * wz * values[cell.0 + a][cell.1 + b][cell.2 + c];
                }
            }
        }
        sum
    }

    #[test]
    fn trilinear_off_grid_in_every_axis() {
        let (xs, ys, zs, values) = cube();
        let mut all: Vec<f64> = values.iter().flatten().flatten().copied().collect();
        all.sort_by(|a, b| a.total_cmp(b));
        all.dedup();
        assert_eq!(all.len(), 27);

        // 1.25, 17 and 0.6 sit a quarter, 0.7 and a fifth into the first cells
        let hand = corner_sum(&values, (0, 0, 0), (0.25, 0.7, 0.2));
        assert!((hand - 7.83625).abs() < 1e-12);
        let got = trilinear(&xs, &ys, &zs, &values, 1.25, 17.0, 0.6).unwrap();
        assert!((got - hand).abs() < 1e-12);
    }

    #[test]
    fn trilinear_in_last_interval() {
        let (xs, ys, zs, values) = cube();
        let hand = corner_sum(&values, (1, 1, 1), (0.5, 0.5, 0.5));
        assert!((hand - 33.46875).abs() < 1e-12);
        assert!((trilinear(&xs, &ys, &zs, &values, 3.0, 25.0, 2.0).unwrap() - hand).abs() < 1e-12);

        // past the last x index
        let hand = corner_sum(&values, (1, 1, 1), (1.5, 0.5, 0.5));
        assert!((hand - 53.53125).abs() < 1e-12);
        assert!((trilinear(&xs, &ys, &zs, &values, 5.0, 25.0, 2.0).unwrap() - hand).abs() < 1e-12);
    }

    #[test]
    fn trilinear_on_grid_and_garbled_axes() {
        let (xs, ys, zs, values) = cube();
        assert!((trilinear(&xs, &ys, &zs, &values, 2.0, 30.0, 1.0).unwrap() - 24.75).abs() < 1e-12);
        assert!((trilinear(&xs, &ys, &zs, &values, 1.0, 10.0, 0.5).unwrap() - 3.0).abs() < 1e-12);

        assert!(trilinear(&xs, &[10.0, 10.0, 30.0], &zs, &values, 1.5, 15.0, 0.75).is_err());
        assert!(trilinear(&xs, &ys, &[0.5], &values, 1.5, 15.0, 0.75).is_err());
        let mut short = values.clone();
        short[1][2].pop();
        assert!(trilinear(&xs, &ys, &zs, &short, 1.5, 15.0, 0.75).is_err());
        short = values.clone();
        short.pop();
        assert!(trilinear(&xs, &ys, &zs, &short, 1.5, 15.0, 0.75).is_err());
    }

    // ------------------------------------------------------------------------
    // Grid tables
    // ------------------------------------------------------------------------

    const SLEWS: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
    const LOADS: [f64; 8] = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16];

    /// Fresh delay table on the slew grid and the first `loads` load indices.
    fn grid_table(loads: usize) -> Table {
        let mut table = Table::filled(&SLEWS, &LOADS[..loads], 0.0);
        table = table.map(|i, j, _| 6.0 + 0.12 * SLEWS[i] + 1.9 * LOADS[j] + 0.4 * (SLEWS[i] * LOADS[j]).sqrt());
        table
    }

    fn ratio(i: usize, j: usize) -> f64 {
        1.05 + 0.011 * i as f64 + 0.0017 * j as f64 + 0.0003 * (i * j) as f64
    }

    fn aged_at(fresh: &Table, points: &[(usize, usize)]) -> Vec<((usize, usize), f64)> {
        points.iter().map(|&(i, j)| ((i, j), fresh.values[i][j] * ratio(i, j))).collect()
    }

    fn relative(got: f64, want: f64) -> f64 {
        ((got - want) / want).abs()
    }

    #[test]
    fn product_matches_bilinear() {
        let fresh = grid_table(7);
        let points = lumped_stage(7, 7, 1).unwrap();
        let out = aged_table(&fresh, &aged_at(&fresh, &points)).unwrap();

        // earlier form, bilinear in logs over the 3 x 3 ratio grid
        let index = [0, 3, 6];
        let xs: Vec<f64> = index.iter().map(|&i| SLEWS[i].ln()).collect();
        let ys: Vec<f64> = index.iter().map(|&j| LOADS[j].ln()).collect();
        let ratios: Vec<Vec<f64>> = index.iter().map(|&i| index.iter().map(|&j| ratio(i, j)).collect()).collect();
        for i in 0..7 {
            for j in 0..7 {
                let want = fresh.values[i][j] * bilinear(&xs, &ys, &ratios, SLEWS[i].ln(), LOADS[j].ln()).unwrap();
                assert!(relative(out.values[i][j], want) < 1e-12, "({}, {})", i, j);
            }
        }
    }

    #[test]
    fn partial_columns_by_hand() {
        let fresh = grid_table(7);
        let mut all: Vec<f64> = (0..49).map(|k| ratio(k / 7, k % 7)).collect();
        all.sort_by(|a, b| a.total_cmp(b));
        all.dedup();
        assert_eq!(all.len(), 49);

        let mut points = Vec::new();
        for i in [0, 3, 6] {
            points.push((i, 0));
            points.push((i, 6));
        }
        for i in 0..7 {
            points.push((i, 3));
        }
        let out = aged_table(&fresh, &aged_at(&fresh, &points)).unwrap();
        let got = |i: usize, j: usize| out.values[i][j] / fresh.values[i][j];

        // aged column
        assert!(relative(got(1, 3), ratio(1, 3)) < 1e-12);

        // 10 ps and 1.44 fF sit a third of the way up their intervals in logs
        let first = ratio(0, 0) + (ratio(3, 0) - ratio(0, 0)) / 3.0;
        let hand = first + (ratio(1, 3) - first) / 3.0;
        assert!(relative(got(1, 1), hand) < 1e-12);

        // 160 ps and 23.04 fF are two thirds of the way up their intervals
        let last = ratio(3, 6) + 2.0 * (ratio(6, 6) - ratio(3, 6)) / 3.0;
        let hand = ratio(5, 3) + 2.0 * (last - ratio(5, 3)) / 3.0;
        assert!(relative(got(5, 5), hand) < 1e-12);
    }

    #[test]
    fn every_lumped_stage_builds_a_table() {
        let fresh = grid_table(7);
        for stage in 0..LUMPED_STAGES {
            let points = lumped_stage(7, 7, stage).unwrap();
            let aged = aged_at(&fresh, &points);
            let out = aged_table(&fresh, &aged).unwrap();
            for ((i, j), value) in aged {
                assert!(relative(out.values[i][j], value) < 1e-12);
            }
        }
    }

    #[test]
    fn column_without_end_rows_fails() {
        let fresh = grid_table(7);
        let mut points = corner_points(7, 7);
        points.push((0, 3));
        assert!(aged_table(&fresh, &aged_at(&fresh, &points)).is_err());
        let mut twice = aged_at(&fresh, &corner_points(7, 7));
        twice.push(twice[0]);
        assert!(aged_table(&fresh, &twice).is_err());
        let off = vec![((0, 0), 12.0), ((0, 7), 14.0), ((6, 0), 60.0), ((6, 7), 90.0)];
        assert!(aged_table(&fresh, &off).is_err());
    }

    // ------------------------------------------------------------------------
    // Aged point stages
    // ------------------------------------------------------------------------

    #[test]
    fn lumped_stage_counts() {
        let counts: Vec<usize> = (0..LUMPED_STAGES).map(|stage| lumped_stage(7, 7, stage).unwrap().len()).collect();
        assert_eq!(counts, vec![4, 9, 13, 21, 35]);
        assert!(lumped_stage(7, 7, LUMPED_STAGES).is_err());
    }

    #[test]
    fn lumped_stage_order() {
        let mut previous = Vec::new();
        for stage in 0..LUMPED_STAGES {
            let points = lumped_stage(7, 7, stage).unwrap();
            assert_eq!(points[..previous.len()], previous[..]);
            for (k, point) in points.iter().enumerate() {
                assert!(!points[..k].contains(point));
            }
            previous = points;
        }
        assert_eq!(lumped_stage(7, 7, 0).unwrap(), corner_points(7, 7));
        assert_eq!(lumped_stage(7, 7, 1).unwrap()[4..], [(0, 3), (3, 0), (3, 3), (3, 6), (6, 3)]);
        let ends = lumped_stage(7, 7, 3).unwrap();
        for i in 0..7 {
            for j in [0, 3, 6] {
                assert!(ends.contains(&(i, j)));
            }
        }
        let full = lumped_stage(7, 7, 4).unwrap();
        for i in 0..7 {
            for j in [0, 1, 3, 5, 6] {
                assert!(full.contains(&(i, j)));
            }
            assert!(!full.contains(&(i, 2)) && !full.contains(&(i, 4)));
        }
    }

    #[test]
    fn wire_stage_points() {
        assert_eq!(wire_stage(7, 7, 0).unwrap(), vec![(0, 0)]);
        assert_eq!(wire_stage(7, 7, 1).unwrap(), vec![(0, 0), (0, 3), (0, 6)]);
        assert_eq!(wire_stage(7, 7, 2).unwrap(), vec![(0, 0), (0, 3), (0, 6), (6, 0), (6, 3), (6, 6)]);
        assert!(wire_stage(7, 7, WIRE_STAGES).is_err());
        assert!(wire_stage(1, 7, 0).is_err());
    }

    // ------------------------------------------------------------------------
    // Driver
    // ------------------------------------------------------------------------

    #[test]
    fn driver_line_matches_lookup_in_interval() {
        let t = table();
        // 7 ps is 0.4 of the way from 5 to 10 ps, giving 12.8 ps at 1 fF and 17.2 ps at 2 fF
        let d = driver(&t, 7.0, 1.5).unwrap();
        assert!((d.req_kohm - 4.4).abs() < 1e-12);
        assert!((d.intrinsic_ps - 8.4).abs() < 1e-12);
        for load in [1.0, 1.3, 1.5, 2.0] {
            assert!((d.intrinsic_ps + d.req_kohm * load - lookup(&t, 7.0, load).unwrap()).abs() < 1e-12);
        }
    }

    #[test]
    fn driver_past_last_load_uses_last_interval() {
        let t = table();
        // 29.5 ps at 2 fF and 40.5 ps at 4 fF at 15 ps
        let d = driver(&t, 15.0, 6.0).unwrap();
        assert!((d.req_kohm - 5.5).abs() < 1e-12);
        assert!((d.intrinsic_ps - 18.5).abs() < 1e-12);
        assert!((d.intrinsic_ps + d.req_kohm * 6.0 - lookup(&t, 15.0, 6.0).unwrap()).abs() < 1e-12);
    }

    #[test]
    fn driver_fails_on_flat_slope() {
        let mut t = table();
        t.values[0] = vec![10.0, 10.0, 20.0];
        t.values[1] = vec![17.0, 17.0, 31.0];
        let message = driver(&t, 7.0, 1.5).unwrap_err().0;
        assert!(message.contains("7 ps") && message.contains("1.5 fF"), "{}", message);
        assert!(driver(&t, 7.0, 3.0).is_ok());
    }

    // ------------------------------------------------------------------------
    // Wire prediction
    // ------------------------------------------------------------------------

    const KOHM_PER_UM: f64 = 0.0323151;
    const FF_PER_UM: f64 = 0.173323;

    fn wire(length_um: f64) -> WireRc {
        WireRc { resistance_kohm: KOHM_PER_UM * length_um, capacitance_ff: FF_PER_UM * length_um }
    }

    fn elmore(driver: &Driver, wire: &WireRc, load: f64) -> f64 {
        driver.intrinsic_ps
            + driver.req_kohm * (wire.capacitance_ff + load)
            + wire.resistance_kohm * (wire.capacitance_ff / 2.0 + load)
    }

    #[test]
    fn alpha_matches_path_ratio() {
        for (req, req_aged) in [(0.8, 0.9), (2.1, 2.4), (5.0, 5.05), (1.5, 1.4)] {
            for length in [0.0, 1.0, 25.0, 50.0, 100.0, 200.0] {
                for load in [0.72, 5.76, 46.08, 92.16] {
                    let w = wire(length);
                    let paths = alpha_from_paths(req, req_aged, &w, load).unwrap();
                    assert!(relative(alpha(req_aged, &w, load), paths) < 1e-12, "{} um, {} fF", length, load);
                }
            }
        }
    }

    #[test]
    fn prediction_matches_elmore() {
        let pairs = [
            (Driver { req_kohm: 1.6, intrinsic_ps: 9.5 }, Driver { req_kohm: 1.85, intrinsic_ps: 10.7 }),
            (Driver { req_kohm: 0.9, intrinsic_ps: 14.0 }, Driver { req_kohm: 1.3, intrinsic_ps: 13.2 }),
        ];
        for (fresh, aged) in pairs {
            for length in [0.0, 10.0, 25.0, 100.0, 200.0] {
                for load in [0.72, 5.76, 46.08] {
                    let w = wire(length);
                    let p = predict_wire(elmore(&fresh, &w, load), &fresh, &aged, &w, load).unwrap();
                    assert!(relative(p.aged_ps, elmore(&aged, &w, load)) < 1e-12, "{} um, {} fF", length, load);
                }
            }
        }
    }

    #[test]
    fn prediction_at_zero_length_matches_aged_table() {
        // extra column at 92.16 fF, as the lumped tables carry
        let fresh = grid_table(8);
        let aged = aged_table(&fresh, &aged_at(&fresh, &lumped_stage(7, 8, 1).unwrap())).unwrap();
        let bare = WireRc { resistance_kohm: 0.0, capacitance_ff: 0.0 };
        let predict = |slew: f64, load: f64| {
            let d = lookup(&fresh, slew, load).unwrap();
            let f = driver(&fresh, slew, load).unwrap();
            let a = driver(&aged, slew, load).unwrap();
            predict_wire(d, &f, &a, &bare, load).unwrap()
        };

        for (i, j) in [(0, 0), (3, 3), (6, 6), (2, 7), (5, 1)] {
            let p = predict(SLEWS[i], LOADS[j]);
            assert_eq!(p.alpha, 1.0);
            assert!(relative(p.aged_ps, aged.values[i][j]) < 1e-12, "({}, {})", i, j);
        }
        for (slew, load) in [(7.0, 1.0), (27.0, 20.0), (250.0, 60.0)] {
            assert!(relative(predict(slew, load).aged_ps, lookup(&aged, slew, load).unwrap()) < 1e-12);
        }
    }

    #[test]
    fn zero_shift_gives_fresh_delay() {
        let d = Driver { req_kohm: 1.7, intrinsic_ps: 11.3 };
        for length in [0.0, 25.0, 100.0, 200.0] {
            for fresh_ps in [12.1, 37.123, 250.9] {
                let p = predict_wire(fresh_ps, &d, &d, &wire(length), 5.76).unwrap();
                assert_eq!(p.x, 0.0);
                assert_eq!(p.aged_ps, fresh_ps);
            }
        }
        assert!(alpha_from_paths(1.7, 1.7, &wire(100.0), 5.76).is_err());
    }

    #[test]
    fn alpha_falls_with_length() {
        for req_aged in [0.5, 2.0] {
            for load in [0.72, 46.08] {
                let mut previous = alpha(req_aged, &wire(0.0), load);
                assert_eq!(previous, 1.0);
                for step in 1..=40 {
                    let a = alpha(req_aged, &wire(5.0 * step as f64), load);
                    assert!(a > 0.0 && a < previous, "{} um, {} fF", 5 * step, load);
                    previous = a;
                }
            }
        }
    }

    #[test]
    fn alpha_keeps_half_wire_capacitance() {
        let w = wire(200.0);
        let paths = alpha_from_paths(1.0, 1.2, &w, 0.72).unwrap();
        assert!((paths - 0.26682888486817896).abs() < 1e-12);
        assert!((alpha(1.2, &w, 0.72) - paths).abs() < 1e-12);

        // the whole wire capacitance on the far term gives 0.157
        let local = 1.2 * (w.capacitance_ff + 0.72);
        let whole = local / (local + w.resistance_kohm * (w.capacitance_ff + 0.72));
        assert!((whole - paths).abs() > 0.1);
    }

    #[test]
    fn prediction_needs_positive_drivers() {
        let fresh = Driver { req_kohm: 1.6, intrinsic_ps: 9.5 };
        let flat = Driver { req_kohm: 0.0, intrinsic_ps: 9.5 };
        assert!(predict_wire(20.0, &fresh, &flat, &wire(25.0), 5.76).is_err());
        assert!(predict_wire(20.0, &flat, &fresh, &wire(25.0), 5.76).is_err());
    }

    #[test]
    fn fitted_line_exact_on_a_straight_line() {
        let (slope, intercept) = fit_line(&[1.0, 2.0, 4.0, 8.0], &[13.0, 16.0, 22.0, 34.0]).unwrap();
        assert!((slope - 3.0).abs() < 1e-12 && (intercept - 10.0).abs() < 1e-12);
    }

    #[test]
    fn fitted_line_by_hand_on_three_points() {
        // mean load 7/3, mean delay 26/3, Sxx 14/3, Sxy 31/3
        let (slope, intercept) = fit_line(&[1.0, 2.0, 4.0], &[5.0, 9.0, 12.0]).unwrap();
        assert!((slope - 31.0 / 14.0).abs() < 1e-12 && (intercept - 3.5).abs() < 1e-12);
    }

    #[test]
    fn fitted_line_needs_two_loads() {
        let err = fit_line(&[2.0], &[9.0]).unwrap_err();
        assert!(err.0.contains("two loads or more, not 1"), "{}", err);
        assert!(fit_line(&[], &[]).is_err());
        assert!(fit_line(&[2.0, 2.0], &[9.0, 10.0]).is_err());
        assert!(fit_line(&[1.0, 2.0], &[9.0]).is_err());
        assert!(fit_line(&[1.0, 2.0], &[9.0, f64::NAN]).is_err());
    }

    #[test]
    fn fitted_driver_over_neighbouring_loads() {
        // row 5 ps: 10, 14, 20 at 1, 2, 4 fF, slope 23/7 and intercept 7
        let row = driver_fitted(&table(), 5.0, 1.5).unwrap();
        assert!((row.req_kohm - 23.0 / 7.0).abs() < 1e-12 && (row.intrinsic_ps - 7.0).abs() < 1e-12);

        // straight rows give the two-point driver
        let straight = Table {
            index_1: vec![5.0, 10.0, 20.0],
            index_2: vec![1.0, 2.0, 4.0, 8.0],
            values: vec![vec![12.0, 14.0, 18.0, 26.0], vec![15.0, 18.0, 24.0, 36.0], vec![21.0, 25.0, 33.0, 49.0]],
        };
        for (slew, load) in [(7.0, 1.5), (12.0, 3.0), (18.0, 6.0)] {
            let fitted = driver_fitted(&straight, slew, load).unwrap();
            let secant = driver(&straight, slew, load).unwrap();
            assert!((fitted.req_kohm - secant.req_kohm).abs() < 1e-12 && (fitted.intrinsic_ps - secant.intrinsic_ps).abs() < 1e-12);
        }
    }

    // ------------------------------------------------------------------------
    // Wire residual
    // ------------------------------------------------------------------------

    /// Two slews by three loads at 50 and 200 um.
    fn residual_points() -> Vec<ResidualPoint> {
        let values = [
            (10.0, 0.72, 0.4, 1.3),
            (10.0, 5.76, 0.7, 2.2),
            (10.0, 46.08, 1.1, 3.9),
            (80.0, 0.72, -0.2, 0.5),
            (80.0, 5.76, 0.3, 1.6),
            (80.0, 46.08, 0.9, 2.8),
        ];
        let mut points = Vec::new();
        for (slew, load, short, long) in values {
            points.push(ResidualPoint { slew, load, length: 50.0, value: short });
            points.push(ResidualPoint { slew, load, length: 200.0, value: long });
        }
        points
    }

    #[test]
    fn residual_zero_at_zero_length() {
        assert_eq!(residual(&[], 20.0, 2.88, 50.0).unwrap(), 0.0);
        let points = residual_points();
        for (slew, load) in [(10.0, 0.72), (20.0, 2.88), (320.0, 92.16)] {
            assert_eq!(residual(&points, slew, load, 0.0).unwrap(), 0.0);
        }
        assert_eq!(length_residual(&[50.0, 200.0], &[0.7, 2.2], 0.0).unwrap(), 0.0);
    }

    #[test]
    fn residual_exact_at_points() {
        let points = residual_points();
        for p in &points {
            assert!((residual(&points, p.slew, p.load, p.length).unwrap() - p.value).abs() < 1e-12);
        }
    }

    #[test]
    fn residual_in_length() {
        // 0.7 at 50 um and 2.2 at 200 um, straight from zero
        let points = residual_points();
        for (length, hand) in [(12.5, 0.175), (25.0, 0.35), (100.0, 1.2), (150.0, 1.7), (200.0, 2.2), (400.0, 2.2)] {
            assert!((residual(&points, 10.0, 5.76, length).unwrap() - hand).abs() < 1e-12, "{} um", length);
        }
        assert!((residual(&points, 80.0, 46.08, 400.0).unwrap() - 2.8).abs() < 1e-12);
        assert!((length_residual(&[25.0, 100.0], &[1.0, 2.5], 60.0).unwrap() - 1.7).abs() < 1e-12);
    }

    #[test]
    fn residual_needs_two_different_lengths() {
        let err = length_residual(&[100.0], &[1.0], 50.0).unwrap_err();
        assert!(err.0.contains("two aged lengths, not 1"), "{}", err);
        let err = length_residual(&[100.0, 100.0], &[1.0, 1.2], 50.0).unwrap_err();
        assert!(err.0.contains("two different positive lengths"), "{}", err);
        let err = length_residual(&[25.0, 50.0, 100.0], &[0.1, 0.2, 0.3], 50.0).unwrap_err();
        assert!(err.0.contains("not 3"), "{}", err);
        let err = length_residual(&[50.0, 200.0], &[0.1, 0.2, 0.3], 100.0).unwrap_err();
        assert!(err.0.contains("2 lengths for 3 values"), "{}", err);
        let one: Vec<ResidualPoint> = residual_points().into_iter().filter(|p| p.length == 200.0).collect();
        assert!(residual(&one, 10.0, 5.76, 100.0).is_err());
    }

    #[test]
    fn residual_constant_with_one_slew_and_load() {
        let points = vec![
            ResidualPoint { slew: 40.0, load: 5.76, length: 50.0, value: 0.6 },
            ResidualPoint { slew: 40.0, load: 5.76, length: 200.0, value: 1.8 },
        ];
        for (slew, load) in [(5.0, 0.72), (40.0, 5.76), (320.0, 92.16)] {
            assert!((residual(&points, slew, load, 50.0).unwrap() - 0.6).abs() < 1e-12);
            assert!((residual(&points, slew, load, 100.0).unwrap() - 1.0).abs() < 1e-12);
            assert!((residual(&points, slew, load, 200.0).unwrap() - 1.8).abs() < 1e-12);
        }
    }

    #[test]
    fn residual_in_log_slew_and_load() {
        let points = residual_points();

        // 20 ps is a third of the way from 10 to 80 ps in log slew, and
        // 2.88 fF two thirds from 0.72 to 5.76 fF
        let at = |fast_low: f64, fast_high: f64, slow_low: f64, slow_high: f64| {
            let fast = fast_low + 2.0 * (fast_high - fast_low) / 3.0;
            let slow = slow_low + 2.0 * (slow_high - slow_low) / 3.0;
            fast + (slow - fast) / 3.0
        };
        let short = at(0.4, 0.7, -0.2, 0.3);
        let long = at(1.3, 2.2, 0.5, 1.6);
        assert!((short - 0.4444444444444444).abs() < 1e-12 && (long - 1.6777777777777778).abs() < 1e-12);
        assert!((residual(&points, 20.0, 2.88, 50.0).unwrap() - short).abs() < 1e-12);
        assert!((residual(&points, 20.0, 2.88, 200.0).unwrap() - long).abs() < 1e-12);

        // at 100 um, a third of the way from 50 to 200 um
        assert!((residual(&points, 20.0, 2.88, 100.0).unwrap() - 0.8555555555555556).abs() < 1e-12);

        // held outside the given slews and loads
        assert!((residual(&points, 5.0, 92.16, 200.0).unwrap() - 3.9).abs() < 1e-12);
        assert!((residual(&points, 640.0, 0.5, 50.0).unwrap() + 0.2).abs() < 1e-12);
    }

    #[test]
    fn residual_needs_full_product() {
        let mut points = residual_points();
        points.pop();
        assert!(residual(&points, 20.0, 2.88, 50.0).is_err());

        let mut twice = residual_points();
        let last = twice.len() - 1;
        twice[last] = twice[0];
        assert!(residual(&twice, 20.0, 2.88, 50.0).is_err());

        let mut zero = residual_points();
        for p in zero.iter_mut().filter(|p| p.length == 50.0) {
            p.length = 0.0;
        }
        assert!(residual(&zero, 20.0, 2.88, 50.0).is_err());
    }
}
