// ----------------------------------------------------------------------------
// screen.rs : side states screened before the method runs
// ----------------------------------------------------------------------------

use crate::fail;
use crate::model::Result;

/// A further state is carried when it is slower than every carried state by
/// more than the half-step tolerance at some screening figure.
pub const CARRY_PS: f64 = 0.1;

/// Two delays printed to ten digits can differ from their true difference
/// by about 1e-9 ps, so an excess within this of the limit counts as equal.
const RESOLUTION_PS: f64 = 1e-6;

/// Largest delay excess of one state over a set of others, and the figure
/// where it is found.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Excess {
    pub ps: f64,
    pub figure: usize,
}

/// Outcome for one side state.
#[derive(Debug, Clone, PartialEq)]
pub struct StateScreen {
    /// Place in the carried order, 0 for the state carried first
    pub carried: Option<usize>,
    /// Figures at which this state is the slowest of all
    pub slowest_at: usize,
    /// Largest excess over the carried states other than itself
    pub excess: Option<Excess>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Screening {
    /// Carried states, the first carried first
    pub carried: Vec<usize>,
    pub states: Vec<StateScreen>,
    pub figures: usize,
}

fn excess_over(delays: &[Vec<f64>], state: usize, others: &[usize]) -> Option<Excess> {
    if others.is_empty() {
        return None;
    }
    let mut worst: Option<Excess> = None;
    for (figure, &own) in delays[state].iter().enumerate() {
        let slowest = others.iter().map(|&o| delays[o][figure]).fold(f64::MIN, f64::max);
        let ps = own - slowest;
        if worst.is_none_or(|w| ps > w.ps) {
            worst = Some(Excess { ps, figure });
        }
    }
    worst
}

/// Screens side states from their delays at the same figures (points,
/// edges, fresh and aged), one row per state.
pub fn screen(delays: &[Vec<f64>]) -> Result<Screening> {
    let Some(first) = delays.first() else {
        fail!("screening: no side state was simulated");
    };
    let figures = first.len();
    if figures == 0 {
        fail!("screening: no screening figure");
    }
    if delays.iter().any(|row| row.len() != figures) {
        fail!("screening: the side states have different numbers of figures");
    }
    if let Some((state, figure)) = delays.iter().enumerate().find_map(|(s, row)| row.iter().position(|d| !d.is_finite()).map(|k| (s, k))) {
        fail!("screening: state {} has no delay at figure {}", state, figure);
    }

    // Slowest state at each figure, the first listed on a tie
    let mut slowest_at = vec![0usize; delays.len()];
    for figure in 0..figures {
        let mut best = 0;
        for state in 1..delays.len() {
            if delays[state][figure] > delays[best][figure] {
                best = state;
            }
        }
        slowest_at[best] += 1;
    }
    let mut first_carried = 0;
    for state in 1..delays.len() {
        if slowest_at[state] > slowest_at[first_carried] {
            first_carried = state;
        }
    }

    // Further states, the largest excess first
    let mut carried = vec![first_carried];
    loop {
        let mut next: Option<(usize, Excess)> = None;
        for state in (0..delays.len()).filter(|s| !carried.contains(s)) {
            if let Some(excess) = excess_over(delays, state, &carried) {
                if next.is_none_or(|(_, n)| excess.ps > n.ps) {
                    next = Some((state, excess));
                }
            }
        }
        match next {
            Some((state, excess)) if excess.ps > CARRY_PS + RESOLUTION_PS => carried.push(state),
            _ => break,
        }
    }

    let states = (0..delays.len())
        .map(|state| {
            let others: Vec<usize> = carried.iter().cloned().filter(|&c| c != state).collect();
            StateScreen { carried: carried.iter().position(|&c| c == state), slowest_at: slowest_at[state], excess: excess_over(delays, state, &others) }
        })
        .collect();
    Ok(Screening { carried, states, figures })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_state_is_carried_alone_in_either_order() {
        let slow = vec![20.0, 30.0, 40.0];
        let fast = vec![19.5, 29.5, 39.5];
        let screening = screen(&[slow.clone(), fast.clone()]).unwrap();
        assert_eq!(screening.carried, [0]);
        assert_eq!(screening.states[1].excess, Some(Excess { ps: -0.5, figure: 0 }));
        assert_eq!(screening.states[0].excess, None);
        assert_eq!(screening.states[0].slowest_at, 3);
        let screening = screen(&[fast, slow]).unwrap();
        assert_eq!(screening.carried, [1]);
        assert_eq!(screening.states[0].carried, None);
    }

    #[test]
    fn state_slower_only_when_aged_is_carried() {
        // fresh rise, fresh fall, aged rise, aged fall
        let first = vec![20.0, 21.0, 24.0, 25.0];
        let second = vec![19.0, 20.0, 24.3, 25.0];
        let screening = screen(&[first, second]).unwrap();
        assert_eq!(screening.carried, [0, 1]);
        let excess = screening.states[1].excess.unwrap();
        assert_eq!(excess.figure, 2);
        assert!((excess.ps - 0.3).abs() < 1e-9);
    }

    #[test]
    fn carried_just_past_the_limit_and_dropped_at_it() {
        let base = vec![20.0, 30.0, 40.0];
        let screening = screen(&[base.clone(), vec![19.0, 30.11, 39.0]]).unwrap();
        assert_eq!(screening.carried, [0, 1]);
        let screening = screen(&[base.clone(), vec![19.0, 30.1, 39.0]]).unwrap();
        assert_eq!(screening.carried, [0]);
        let screening = screen(&[base, vec![19.8, 30.1, 39.8]]).unwrap();
        assert_eq!(screening.carried, [0]);
        assert!((screening.states[1].excess.unwrap().ps - 0.1).abs() < 1e-9);
    }

    #[test]
    fn three_states_within_the_limit_carry_one() {
        let screening = screen(&[vec![20.00, 30.05], vec![20.05, 30.00], vec![20.08, 30.02]]).unwrap();
        assert_eq!(screening.carried, [0]);
        assert_eq!(screening.states[0].excess, None);
        assert!(screening.states[1..].iter().all(|s| s.excess.unwrap().ps <= CARRY_PS));
    }

    #[test]
    fn largest_excess_is_carried_next() {
        let screening = screen(&[vec![20.0, 30.0, 40.0, 50.0], vec![20.5, 29.0, 39.0, 49.0], vec![19.0, 30.3, 39.0, 49.0], vec![19.0, 29.0, 39.0, 50.2]]).unwrap();
        assert_eq!(screening.carried, [0, 1, 2, 3]);
        let screening = screen(&[vec![20.0, 30.0], vec![20.5, 29.0], vec![20.45, 29.0]]).unwrap();
        assert_eq!(screening.carried, [0, 1]);
        assert!((screening.states[2].excess.unwrap().ps + 0.05).abs() < 1e-9);
    }

    #[test]
    fn missing_or_garbled_delays_fail() {
        assert!(screen(&[]).is_err());
        assert!(screen(&[vec![], vec![]]).is_err());
        let err = screen(&[vec![20.0, 30.0], vec![20.0]]).unwrap_err();
        assert!(err.0.contains("different numbers"), "{}", err);
        let err = screen(&[vec![20.0, 30.0], vec![20.0, f64::NAN]]).unwrap_err();
        assert!(err.0.contains("state 1 has no delay at figure 1"), "{}", err);
    }
}
