// Groups of the units

use std::collections::{BTreeMap, BTreeSet, VecDeque};

use super::devices::Unit;
use super::nets::{Net, Nets};
use super::Finding;
use crate::spec::{Spec, Terminals};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    /// A unit of the group at this index of the spec's groups.
    Group(usize),
    Dummy,
    /// Neither a unit of a group nor a dummy.
    Stray,
}

/// Give every unit its role from the nets of its terminals.
pub fn assign(spec: &Spec, nets: &Nets, units: &[Unit], extent: &str, findings: &mut Vec<Finding>) -> Vec<Role> {
    let on = |net: Option<Net>, name: &str| net.is_some_and(|net| nets.labelled(name).contains(&net));
    let dummy = |unit: &Unit| unit.terminals.iter().all(|&net| on(net, &spec.dummy_port));
    let strings = resistor_strings(spec, nets, units, extent, findings);

    units
        .iter()
        .enumerate()
        .map(|(number, unit)| {
            let found = spec.groups.iter().position(|group| match (&group.terminals, unit.terminals.as_slice()) {
                (Terminals::Pnp { emitter }, [net]) => on(*net, emitter),
                (Terminals::Mos { drain, gate, source }, [g, first, second]) => {
                    on(*g, gate)
                        && ((on(*first, drain) && on(*second, source)) || (on(*first, source) && on(*second, drain)))
                }
                (Terminals::Resistor { .. }, [_, _]) => false,
                (Terminals::Mim { top, bottom }, [upper, lower]) => on(*upper, top) && on(*lower, bottom),
                _ => false,
            });
            let in_string = strings.iter().position(|members| members.contains(&number));
            match (found.or(in_string), dummy(unit)) {
                (Some(group), _) => Role::Group(group),
                (None, true) => Role::Dummy,
                (None, false) => Role::Stray,
            }
        })
        .collect()
}

/// The segments of each resistor group's string, traced from its `from` net through unlabelled nets to its `to` net.
fn resistor_strings(
    spec: &Spec,
    nets: &Nets,
    units: &[Unit],
    extent: &str,
    findings: &mut Vec<Finding>,
) -> Vec<BTreeSet<usize>> {
    // Segments at each net
    let mut at: BTreeMap<Net, Vec<(usize, Net)>> = BTreeMap::new();
    for (number, unit) in units.iter().enumerate() {
        if let [Some(a), Some(b)] = unit.terminals.as_slice() {
            at.entry(*a).or_default().push((number, *b));
            at.entry(*b).or_default().push((number, *a));
        }
    }

    let mut strings = Vec::new();
    for group in &spec.groups {
        let Terminals::Resistor { from, to } = &group.terminals else {
            strings.push(BTreeSet::new());
            continue;
        };
        let (starts, ends) = (nets.labelled(from), nets.labelled(to));

        // Walk from the start, stopping at every labelled net
        let mut string: BTreeSet<Net> = starts.clone();
        let mut queue: VecDeque<Net> = starts.iter().copied().collect();
        while let Some(net) = queue.pop_front() {
            for &(_, next) in at.get(&net).map(Vec::as_slice).unwrap_or(&[]) {
                if string.contains(&next) {
                    continue;
                }
                if ends.contains(&next) {
                    string.insert(next);
                } else if nets.label_of(next).is_none() {
                    string.insert(next);
                    queue.push_back(next);
                }
            }
        }
        let segments: BTreeSet<usize> = units
            .iter()
            .enumerate()
            .filter(|(_, unit)| unit.terminals.iter().all(|net| net.is_some_and(|net| string.contains(&net))))
            .map(|(number, _)| number)
            .collect();

        // The string must reach its end and run as one chain
        let place = segments.iter().next().map(|&n| units[n].place()).unwrap_or_else(|| extent.to_string());
        if !ends.iter().any(|net| string.contains(net)) {
            findings.push(Finding::new(
                format!("group {}", group.name),
                "poly",
                place.clone(),
                format!("the series string from {from} does not reach {to}"),
            ));
        }
        let mut degree: BTreeMap<Net, usize> = BTreeMap::new();
        for &number in &segments {
            for net in units[number].terminals.iter().flatten() {
                *degree.entry(*net).or_default() += 1;
            }
        }
        for (net, count) in &degree {
            let wanted = if starts.contains(net) || ends.contains(net) { 1 } else { 2 };
            if *count != wanted {
                findings.push(Finding::new(
                    format!("group {}", group.name),
                    "poly",
                    place.clone(),
                    format!(
                        "the string from {from} to {to} is no single series chain: {} joins {}, not {wanted}",
                        nets.describe(*net),
                        super::count(*count, "segment head")
                    ),
                ));
                break;
            }
        }
        strings.push(segments);
    }
    strings
}
