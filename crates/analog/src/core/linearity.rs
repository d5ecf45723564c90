// Resistor mix, R2 and the residual

/// Residual of a two-point fit: the temperature that the straight line through (fit.0, f(fit.0))
/// and (fit.1, f(fit.1)) reads for each value, less the true temperature, in degC.
pub fn residuals(temps: &[f64], values: &[f64], fit: (f64, f64)) -> Option<Vec<f64>> {
    let at = |wanted: f64| temps.iter().position(|temp| (temp - wanted).abs() < 1e-9).map(|index| values[index]);
    let (low, high) = (at(fit.0)?, at(fit.1)?);
    if temps.len() != values.len() || high == low || values.iter().any(|value| !value.is_finite()) {
        return None;
    }
    let slope = (fit.1 - fit.0) / (high - low);
    Some(temps.iter().zip(values).map(|(temp, value)| fit.0 + (value - low) * slope - temp).collect())
}

/// Index of the largest magnitude; the first one on a tie.
pub fn largest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if best.is_none_or(|top| value.abs() > values[top].abs()) {
            best = Some(index);
        }
    }
    best
}

/// A kind of resistor segment, calibrated at the nominal corner: each segment of length l
/// has head + per_um * l.
#[derive(Debug, Clone, PartialEq)]
pub struct Kind {
    pub model: String,
    pub head: f64,
    pub per_um: f64,
}

/// Series segments of one kind and one length.
#[derive(Debug, Clone, PartialEq)]
pub struct Chain {
    pub model: String,
    pub count: usize,
    pub length_um: f64,
    /// Resistance of one segment at the calibration point.
    pub segment: f64,
}

impl Chain {
    pub fn resistance(&self) -> f64 {
        self.count as f64 * self.segment
    }

    /// The same segments, `count` of them.
    pub fn with_count(&self, count: usize) -> Chain {
        Chain { count, ..self.clone() }
    }
}

/// The fewest segments of at most `longest` um, of one length in whole 0.01 um, that make `resistance`.
/// None where a segment would be shorter than `shortest` um.
pub fn chain(kind: &Kind, resistance: f64, longest: f64, shortest: f64) -> Option<Chain> {
    if resistance <= 0.0 || kind.per_um <= 0.0 {
        return None;
    }
    let count = (resistance / (kind.head + kind.per_um * longest) - 1e-9).ceil().max(1.0) as usize;
    let length_um = ((resistance / count as f64 - kind.head) / kind.per_um * 100.0).round() / 100.0;
    if length_um < shortest || length_um > longest + 1e-9 {
        return None;
    }
    Some(Chain { model: kind.model.clone(), count, length_um, segment: kind.head + kind.per_um * length_um })
}

/// R1 for one share of res_xhigh_po: the xhigh chain (absent at share 0) above the high_po chain.
#[derive(Debug, Clone, PartialEq)]
pub struct Candidate {
    pub share: f64,
    pub xhigh: Option<Chain>,
    pub high: Chain,
}

impl Candidate {
    pub fn resistance(&self) -> f64 {
        self.xhigh.as_ref().map_or(0.0, Chain::resistance) + self.high.resistance()
    }

    /// The res_xhigh_po share of the calibrated resistance.
    pub fn share_reached(&self) -> f64 {
        self.xhigh.as_ref().map_or(0.0, Chain::resistance) / self.resistance()
    }
}

/// R2 in segments of R1's lengths: counts of xhigh and high_po segments.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Counts {
    pub xhigh: usize,
    pub high: usize,
}

impl Counts {
    /// R2 = k R1 in whole segments of each kind.
    pub fn for_ratio(candidate: &Candidate, ratio: f64) -> Counts {
        Counts {
            xhigh: candidate.xhigh.as_ref().map_or(0, |chain| (ratio * chain.count as f64).round() as usize),
            high: (ratio * candidate.high.count as f64).round() as usize,
        }
    }

    pub fn resistance(&self, candidate: &Candidate) -> f64 {
        candidate.xhigh.as_ref().map_or(0.0, |chain| chain.segment * self.xhigh as f64) + candidate.high.segment * self.high as f64
    }

    /// How many times each kind of R1 the R2 segments carry: (xhigh, high).
    pub fn scales(&self, candidate: &Candidate) -> (f64, f64) {
        let xhigh = candidate.xhigh.as_ref().map_or(0.0, |chain| self.xhigh as f64 / chain.count as f64);
        (xhigh, self.high as f64 / candidate.high.count as f64)
    }
}

/// One temperature of one candidate's branches: the current, the emitter of Q1 (the top of R1),
/// the joint of the two kinds, the emitter of Q8 (the bottom of R1) and the emitter of Q3.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Branch {
    pub current: f64,
    pub top: f64,
    pub joint: f64,
    pub bottom: f64,
    pub vbe3: f64,
}

impl Branch {
    pub fn delta_vbe(&self) -> f64 {
        self.top - self.bottom
    }

    /// V_REF with R2 carrying (xhigh, high) times the voltage of each kind of R1.
    pub fn vref(&self, scales: (f64, f64)) -> f64 {
        self.vbe3 + scales.0 * (self.top - self.joint) + scales.1 * (self.joint - self.bottom)
    }

    /// f_OUT up to the constant 1 / (2 C_T).
    pub fn frequency(&self, scales: (f64, f64)) -> f64 {
        self.current / self.vref(scales)
    }
}

/// The residual at each temperature of one (view, corner) for R2 in `counts`.
pub fn branch_residuals(temps: &[f64], branches: &[Branch], candidate: &Candidate, counts: Counts, fit: (f64, f64)) -> Option<Vec<f64>> {
    let scales = counts.scales(candidate);
    let values: Vec<f64> = branches.iter().map(|branch| branch.frequency(scales)).collect();
    residuals(temps, &values, fit)
}

/// The worst residual of each (view, corner) and the index of the worst of them all, by magnitude;
/// the first on a tie.
pub fn worst_of(each: &[f64]) -> Option<usize> {
    largest(each)
}

/// Ratios R2/R1 that the search tries.
pub const RATIO_MIN: f64 = 1.0;
pub const RATIO_MAX: f64 = 20.0;
pub const RATIO_STEP: f64 = 0.01;

/// The pick of R2 for one candidate: counts, the worst residual and the index of its (view, corner).
#[derive(Debug, Clone, PartialEq)]
pub struct Pick {
    pub counts: Counts,
    pub worst: f64,
    pub at: usize,
}

/// The R2 counts with the least worst residual over every (view, corner), each given as its
/// branches at `temps`. Ties keep the smaller R2.
pub fn best_counts(temps: &[f64], views: &[Vec<Branch>], candidate: &Candidate, fit: (f64, f64)) -> Option<Pick> {
    let steps = ((RATIO_MAX - RATIO_MIN) / RATIO_STEP).round() as usize;
    let mut tried: Vec<Counts> = Vec::new();
    let mut best: Option<Pick> = None;
    for step in 0..=steps {
        let counts = Counts::for_ratio(candidate, RATIO_MIN + step as f64 * RATIO_STEP);
        if counts.high == 0 || tried.contains(&counts) {
            continue;
        }
        tried.push(counts);
        let mut each = Vec::new();
        for branches in views {
            let residual = branch_residuals(temps, branches, candidate, counts, fit)?;
            each.push(residual[largest(&residual)?].abs());
        }
        let at = worst_of(&each)?;
        if best.as_ref().is_none_or(|top| each[at] < top.worst) {
            best = Some(Pick { counts, worst: each[at], at });
        }
    }
    best
}
