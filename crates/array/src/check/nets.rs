// Conductor connectivity

use std::collections::{BTreeMap, BTreeSet};

use super::geometry::{contains_point, joins, overlaps, point, subtract, Index, Sets};
use super::read::Drawn;
use crate::layout::Rect;

/// Conductor layers: diff and poly as cut by the devices on them, the rest as drawn.
pub const CONDUCTORS: [&str; 9] = ["diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"];

/// A net, named by the smallest item number on it.
pub type Net = usize;

#[derive(Debug, Clone)]
pub struct Item {
    pub layer: &'static str,
    pub rect: Rect,
}

#[derive(Debug)]
pub struct Finding {
    pub layer: &'static str,
    pub place: String,
    pub message: String,
}

pub struct Nets {
    pub items: Vec<Item>,
    root: Vec<Net>,
    layers: BTreeMap<&'static str, (Vec<usize>, Index)>,
    names: BTreeMap<Net, BTreeSet<String>>,
    named: BTreeMap<String, BTreeSet<Net>>,
    pub findings: Vec<Finding>,
}

/// Diff as conductor: the diff that no poly crosses.
pub fn diff_pieces(drawn: &Drawn) -> Vec<Rect> {
    let poly = drawn.on("poly");
    drawn.on("diff").iter().flat_map(|rect| subtract(rect, poly)).collect()
}

/// Poly as conductor: the poly outside every resistor body.
pub fn poly_pieces(drawn: &Drawn) -> Vec<Rect> {
    drawn.on("poly").iter().flat_map(|rect| subtract(rect, drawn.on("poly_res"))).collect()
}

impl Nets {
    pub fn build(drawn: &Drawn) -> Nets {
        let mut items: Vec<Item> = Vec::new();
        for layer in CONDUCTORS {
            let rects = match layer {
                "diff" => diff_pieces(drawn),
                "poly" => poly_pieces(drawn),
                _ => drawn.on(layer).to_vec(),
            };
            items.extend(rects.into_iter().map(|rect| Item { layer, rect }));
        }

        // Index each conductor layer
        let mut layers = BTreeMap::new();
        for layer in CONDUCTORS {
            let numbers: Vec<usize> = (0..items.len()).filter(|&n| items[n].layer == layer).collect();
            let rects: Vec<Rect> = numbers.iter().map(|&n| items[n].rect).collect();
            layers.insert(layer, (numbers, Index::new(&rects)));
        }
        let mut nets = Nets {
            items,
            root: Vec::new(),
            layers,
            names: BTreeMap::new(),
            named: BTreeMap::new(),
            findings: Vec::new(),
        };
        let mut sets = Sets::new(nets.items.len());

        // Join touching shapes of one layer
        for number in 0..nets.items.len() {
            let item = &nets.items[number];
            for other in nets.touching(item.layer, &item.rect) {
                sets.join(number, other);
            }
        }

        // Join through the cuts; a via3 on capm reaches the top plate, not met3
        let capm = drawn.on("capm");
        let cuts: [(&str, &[&str], &str); 5] = [
            ("licon", &["diff", "tap", "poly"], "li1"),
            ("mcon", &["li1"], "met1"),
            ("via1", &["met1"], "met2"),
            ("via2", &["met2"], "met3"),
            ("via3", &["met3"], "met4"),
        ];
        for (cut_layer, below, above) in cuts {
            for cut in drawn.on(cut_layer) {
                let below: &[&str] =
                    if cut_layer == "via3" && capm.iter().any(|plate| overlaps(plate, cut)) { &["capm"] } else { below };
                let mut reached: Vec<usize> = Vec::new();
                for layer in below.iter().chain([&above]) {
                    reached.extend(nets.overlapping(layer, cut));
                }
                for pair in reached.windows(2) {
                    sets.join(pair[0], pair[1]);
                }
            }
        }
        nets.root = (0..nets.items.len()).map(|number| sets.find(number)).collect();
        nets.name(drawn);
        nets
    }

    /// Items of `layer` that share area with `rect`.
    pub fn overlapping(&self, layer: &str, rect: &Rect) -> Vec<usize> {
        let Some((numbers, index)) = self.layers.get(layer) else { return Vec::new() };
        index.near(rect).into_iter().map(|n| numbers[n]).filter(|&n| overlaps(&self.items[n].rect, rect)).collect()
    }

    /// Items of `layer` that share area or an edge with `rect`.
    pub fn touching(&self, layer: &str, rect: &Rect) -> Vec<usize> {
        let Some((numbers, index)) = self.layers.get(layer) else { return Vec::new() };
        index.near(rect).into_iter().map(|n| numbers[n]).filter(|&n| joins(&self.items[n].rect, rect)).collect()
    }

    pub fn net(&self, item: usize) -> Net {
        self.root[item]
    }

    /// Nets of `layer` under a rectangle, each once.
    pub fn nets_under(&self, layer: &str, rect: &Rect) -> BTreeSet<Net> {
        self.overlapping(layer, rect).into_iter().map(|n| self.net(n)).collect()
    }

    /// Attach the label texts to the nets they sit on.
    fn name(&mut self, drawn: &Drawn) {
        let mut places: BTreeMap<Net, (&'static str, String)> = BTreeMap::new();
        for text in &drawn.texts {
            let probe = Rect::new(text.x, text.y, text.x, text.y);
            let Some((numbers, index)) = self.layers.get(text.metal) else { continue };
            let under: BTreeSet<Net> = index
                .near(&probe)
                .into_iter()
                .map(|n| numbers[n])
                .filter(|&n| contains_point(&self.items[n].rect, text.x, text.y))
                .map(|n| self.root[n])
                .collect();
            if under.is_empty() {
                self.findings.push(Finding {
                    layer: text.layer,
                    place: point(text.x, text.y),
                    message: format!("the label {} sits on no {} shape, so it names no net", text.text, text.metal),
                });
                continue;
            }
            for net in under {
                self.names.entry(net).or_default().insert(text.text.clone());
                self.named.entry(text.text.clone()).or_default().insert(net);
                places.entry(net).or_insert((text.layer, point(text.x, text.y)));
            }
        }

        // Shorts and opens between labels
        for (net, names) in &self.names {
            if names.len() > 1 {
                let list: Vec<&str> = names.iter().map(String::as_str).collect();
                let (layer, place) = places[net].clone();
                self.findings.push(Finding {
                    layer,
                    place,
                    message: format!("the labels {} sit on one net, so those ports are shorted", list.join(", ")),
                });
            }
        }
        for (name, nets) in &self.named {
            if nets.len() > 1 {
                let places: Vec<String> = nets
                    .iter()
                    .map(|net| format!("{} at {}", self.items[*net].layer, point(self.items[*net].rect.x0, self.items[*net].rect.y0)))
                    .collect();
                let first = &self.items[*nets.iter().next().unwrap()];
                self.findings.push(Finding {
                    layer: first.layer,
                    place: point(first.rect.x0, first.rect.y0),
                    message: format!(
                        "the label {name} names {} nets that do not connect in the cell ({})",
                        nets.len(),
                        places.join("; ")
                    ),
                });
            }
        }
    }

    /// The nets a label text names.
    pub fn labelled(&self, name: &str) -> BTreeSet<Net> {
        self.named.get(name).cloned().unwrap_or_default()
    }

    /// The label texts on a net, joined with "+", or None for a net without a label.
    pub fn label_of(&self, net: Net) -> Option<String> {
        self.names.get(&net).map(|names| names.iter().cloned().collect::<Vec<_>>().join("+"))
    }

    /// A net for messages: its labels, or the place of one of its shapes.
    pub fn describe(&self, net: Net) -> String {
        match self.label_of(net) {
            Some(name) => name,
            None => {
                let item = &self.items[net];
                format!("an unlabelled net through {} at {} um", item.layer, point(item.rect.x0, item.rect.y0))
            }
        }
    }
}
