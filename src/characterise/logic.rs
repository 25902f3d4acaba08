use crate::liberty::Sense;
use crate::{fail, Result};

/// Output level of every input vector. Bit i of a vector is input i, in port order.
#[derive(Debug, Clone, PartialEq)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub output: String,
    pub rows: Vec<bool>,
}

/// A side state in which the output follows `pin`.
#[derive(Debug, Clone, PartialEq)]
pub struct SideState {
    /// levels of the other inputs, by name
    pub levels: Vec<(String, bool)>,
    pub sense: Sense,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinArcs {
    pub pin: String,
    pub states: Vec<SideState>,
}

/// Reads a settled output voltage as a level; anything away from both rails is an error.
pub fn level(voltage: f64, vdd: f64, what: &str) -> Result<bool> {
    if !voltage.is_finite() {
        fail!("{what}: output voltage is not a number");
    }
    if voltage > 0.9 * vdd {
        Ok(true)
    } else if voltage < 0.1 * vdd {
        Ok(false)
    } else {
        fail!("{what}: output settles at {voltage:.4} V, within neither 10 % of a rail")
    }
}

impl TruthTable {
    pub fn value(&self, vector: usize) -> bool {
        self.rows[vector]
    }

    pub fn arcs(&self) -> Vec<PinArcs> {
        let width = self.inputs.len();
        let mut arcs = Vec::new();
        for (bit, pin) in self.inputs.iter().enumerate() {
            let mut states = Vec::new();
            for vector in 0..(1usize << width) {
                if vector & (1 << bit) != 0 {
                    continue;
                }
                let low = self.value(vector);
                let high = self.value(vector | (1 << bit));
                if low == high {
                    continue;
                }
                let levels = (0..width)
                    .filter(|&other| other != bit)
                    .map(|other| (self.inputs[other].clone(), vector & (1 << other) != 0))
                    .collect();
                let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
                states.push(SideState { levels, sense });
            }
            if !states.is_empty() {
                arcs.push(PinArcs { pin: pin.clone(), states });
            }
        }
        arcs
    }

    /// Liberty `function` in sum-of-products form, complemented where the zeros are fewer.
    pub fn function(&self) -> String {
        let ones: Vec<usize> = (0..self.rows.len()).filter(|&v| self.rows[v]).collect();
        let zeros: Vec<usize> = (0..self.rows.len()).filter(|&v| !self.rows[v]).collect();
        if ones.is_empty() {
            return "0".into();
        }
        if zeros.is_empty() {
            return "1".into();
        }
        if zeros.len() < ones.len() {
            format!("!({})", sum_of_products(&zeros, &self.inputs))
        } else {
            sum_of_products(&ones, &self.inputs)
        }
    }
}

/// `when` of a side state, such as `A & !B`.
pub fn condition(levels: &[(String, bool)]) -> String {
    levels
        .iter()
        .map(|(name, high)| if *high { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join(" & ")
}

/// An implicant: `care` marks the bits it tests, `value` their levels.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
struct Implicant {
    care: usize,
    value: usize,
}

impl Implicant {
    fn covers(&self, vector: usize) -> bool {
        vector & self.care == self.value
    }
}

/// Quine-McCluskey prime implicants with a greedy cover, ample for cells of up to six inputs.
fn sum_of_products(minterms: &[usize], inputs: &[String]) -> String {
    let full = (1usize << inputs.len()) - 1;
    let mut layer: Vec<Implicant> = minterms.iter().map(|&m| Implicant { care: full, value: m }).collect();
    let mut primes: Vec<Implicant> = Vec::new();
    while !layer.is_empty() {
        let mut next = Vec::new();
        let mut merged = vec![false; layer.len()];
        for i in 0..layer.len() {
            for j in (i + 1)..layer.len() {
                let (a, b) = (layer[i], layer[j]);
                let difference = a.value ^ b.value;
                if a.care == b.care && difference.count_ones() == 1 {
                    merged[i] = true;
                    merged[j] = true;
                    next.push(Implicant { care: a.care & !difference, value: a.value & !difference });
                }
            }
        }
        for (i, implicant) in layer.iter().enumerate() {
            if !merged[i] {
                primes.push(*implicant);
            }
        }
        next.sort();
        next.dedup();
        layer = next;
    }
    primes.sort();
    primes.dedup();

    let mut left: Vec<usize> = minterms.to_vec();
    let mut chosen = Vec::new();
    while !left.is_empty() {
        let best = *primes
            .iter()
            .max_by_key(|p| (left.iter().filter(|&&m| p.covers(m)).count(), std::cmp::Reverse(p.care.count_ones())))
            .expect("a prime covers every minterm");
        left.retain(|&m| !best.covers(m));
        chosen.push(best);
    }
    chosen.sort_by_key(|p| (p.care.trailing_zeros(), std::cmp::Reverse(p.value)));

    let products: Vec<String> = chosen
        .iter()
        .map(|p| {
            let literals: Vec<String> = (0..inputs.len())
                .filter(|bit| p.care & (1 << bit) != 0)
                .map(|bit| if p.value & (1 << bit) != 0 { inputs[bit].clone() } else { format!("!{}", inputs[bit]) })
                .collect();
            literals.join(" & ")
        })
        .collect();
    if products.len() == 1 {
        products[0].clone()
    } else {
        products.iter().map(|p| if p.contains('&') { format!("({p})") } else { p.clone() }).collect::<Vec<_>>().join(" | ")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(inputs: &[&str], f: impl Fn(usize) -> bool) -> TruthTable {
        TruthTable {
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            output: "Y".into(),
            rows: (0..(1 << inputs.len())).map(f).collect(),
        }
    }

    #[test]
    fn nand3_function_and_arcs() {
        let t = table(&["A", "B", "C"], |v| v != 7);
        assert_eq!(t.function(), "!(A & B & C)");
        let arcs = t.arcs();
        assert_eq!(arcs.len(), 3);
        for arc in arcs {
            assert_eq!(arc.states.len(), 1);
            assert_eq!(arc.states[0].sense, Sense::NegativeUnate);
        }
    }

    #[test]
    fn aoi22_has_three_side_states_per_pin() {
        let t = table(&["A1", "A2", "B2", "B1"], |v| {
            let bit = |i: usize| v & (1 << i) != 0;
            !((bit(0) && bit(1)) || (bit(3) && bit(2)))
        });
        assert_eq!(t.function(), "!((A1 & A2) | (B2 & B1))");
        for arc in t.arcs() {
            assert_eq!(arc.states.len(), 3, "{}", arc.pin);
        }
    }

    #[test]
    fn xnor_is_non_unate() {
        let t = table(&["A", "B"], |v| (v & 1) == (v >> 1));
        let arcs = t.arcs();
        assert_eq!(arcs[0].states.len(), 2);
        assert_ne!(arcs[0].states[0].sense, arcs[0].states[1].sense);
        assert_eq!(condition(&arcs[0].states[0].levels), "!B");
    }

    #[test]
    fn buffer_function() {
        assert_eq!(table(&["A"], |v| v == 1).function(), "A");
    }

    // Each function's first minterm merges with a minterm two or more places after it in the first
    // layer. A merge missed there leaves a product of all three inputs in the function.
    #[test]
    fn majority_functions_take_every_merge() {
        let majority = table(&["A", "B", "C"], |v| v.count_ones() >= 2);
        assert_eq!(majority.function(), "(A & C) | (A & B) | (B & C)");
        let minority = table(&["A", "B", "C"], |v| v.count_ones() < 2);
        assert_eq!(minority.function(), "(!A & !C) | (!A & !B) | (!B & !C)");
    }

    #[test]
    fn level_rejects_midrail_and_nan() {
        assert!(level(0.07, 0.7, "x").is_err());
        assert!(!level(0.0699, 0.7, "x").unwrap());
        assert!(level(0.6301, 0.7, "x").unwrap());
        assert!(level(0.63, 0.7, "x").is_err());
        assert!(level(f64::NAN, 0.7, "x").is_err());
    }
}
