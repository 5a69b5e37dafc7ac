use std::fmt::Write;
use std::path::{Path, PathBuf};

use serde_json::{Map, Value};

use crate::check::bins::BinIndex;
use crate::check::gds_read::FlatLayout;
use crate::check::units::{microns, square_microns};
use crate::kit::layers::{
    Layer, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2,
    VIA1, VIA2, VIA3, VIA4, VMIM,
};
use crate::geometry::Rect;
use crate::kit::KIT_NAME;

// ENCLOSURE RULES OF THE KIT

/// A rule by its name in the kit's deck and its key in the kit's rule table.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RuleName {
    pub name: &'static str,
    pub key: &'static str,
}

const fn rule(name: &'static str, key: &'static str) -> RuleName {
    RuleName { name, key }
}

/// What one metal owes a cut. Every side gets at least `sides`, and with an endcap rule
/// one pair of opposite sides gets at least `endcap` as well.
#[derive(Clone, Copy, Debug)]
pub struct MetalRule {
    pub metal: Layer,
    pub sides: RuleName,
    pub endcap: Option<RuleName>,
    /// An endcap rule of the deck whose value the rule table does not hold, so it is not checked here.
    pub unkeyed_endcap: Option<&'static str>,
}

const fn sides(metal: Layer, sides: RuleName) -> MetalRule {
    MetalRule {
        metal,
        sides,
        endcap: None,
        unkeyed_endcap: None,
    }
}

const fn with_endcap(metal: Layer, sides: RuleName, endcap: RuleName) -> MetalRule {
    MetalRule {
        metal,
        sides,
        endcap: Some(endcap),
        unkeyed_endcap: None,
    }
}

const fn with_unkeyed_endcap(metal: Layer, sides: RuleName, endcap: &'static str) -> MetalRule {
    MetalRule {
        metal,
        sides,
        endcap: None,
        unkeyed_endcap: Some(endcap),
    }
}

/// A cut layer with the metal below and the metal above it. Where several metals are listed
/// for one side, any one of them suffices.
#[derive(Clone, Copy, Debug)]
pub struct CutRule {
    pub cut: Layer,
    pub below: &'static [MetalRule],
    pub above: &'static [MetalRule],
}

// Vmim is the top-plate contact that the kit's cap_cmim cell draws, with the MIM enclosure
// Mim_d and the TopMetal1 enclosure TV1_d. The deck checks MIM.d and TV1.d on TopVia1 only.
pub const CUT_RULES: [CutRule; 8] = [
    CutRule {
        cut: CONT,
        below: &[
            sides(ACTIV, rule("Cnt.c", "Cnt_c")),
            sides(GATPOLY, rule("Cnt.d", "Cnt_d")),
        ],
        above: &[with_endcap(METAL1, rule("M1.c", "M1_c"), rule("M1.c1", "M1_c1"))],
    },
    CutRule {
        cut: VIA1,
        below: &[with_endcap(METAL1, rule("V1.c", "V1_c"), rule("V1.c1", "V1_c1"))],
        above: &[with_unkeyed_endcap(METAL2, rule("M2.c", "Mn_c"), "M2.c1")],
    },
    CutRule {
        cut: VIA2,
        below: &[with_endcap(METAL2, rule("V2.c", "Vn_c"), rule("V2.c1", "Vn_c1"))],
        above: &[with_unkeyed_endcap(METAL3, rule("M3.c", "Mn_c"), "M3.c1")],
    },
    CutRule {
        cut: VIA3,
        below: &[with_endcap(METAL3, rule("V3.c", "Vn_c"), rule("V3.c1", "Vn_c1"))],
        above: &[with_unkeyed_endcap(METAL4, rule("M4.c", "Mn_c"), "M4.c1")],
    },
    CutRule {
        cut: VIA4,
        below: &[with_endcap(METAL4, rule("V4.c", "Vn_c"), rule("V4.c1", "Vn_c1"))],
        above: &[with_unkeyed_endcap(METAL5, rule("M5.c", "Mn_c"), "M5.c1")],
    },
    CutRule {
        cut: TOPVIA1,
        below: &[sides(METAL5, rule("TV1.c", "TV1_c"))],
        above: &[sides(TOPMETAL1, rule("TV1.d", "TV1_d"))],
    },
    CutRule {
        cut: TOPVIA2,
        below: &[sides(TOPMETAL1, rule("TV2.c", "TV2_c"))],
        above: &[sides(TOPMETAL2, rule("TV2.d", "TV2_d"))],
    },
    CutRule {
        cut: VMIM,
        below: &[sides(MIM, rule("MIM.d", "Mim_d"))],
        above: &[sides(TOPMETAL1, rule("TV1.d", "TV1_d"))],
    },
];

pub fn cut_rule(name: &str) -> Result<&'static CutRule, String> {
    CUT_RULES.iter().find(|rule| rule.cut.name == name).ok_or_else(|| {
        let known: Vec<&str> = CUT_RULES.iter().map(|rule| rule.cut.name).collect();
        format!(
            "{name} is not a cut layer this check knows, which are {}",
            known.join(", ")
        )
    })
}

// RULE TABLE

const RULE_TABLE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

/// The kit's rule values, in micrometres as the table holds them.
pub struct RuleTable {
    source: String,
    rules: Map<String, Value>,
}

impl RuleTable {
    pub fn default_path() -> Result<PathBuf, String> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|root| !root.is_empty())
            .ok_or("PDK_ROOT is not set, so the kit's rule table cannot be found (or give --rules FILE)")?;
        Ok(PathBuf::from(root).join(KIT_NAME).join(RULE_TABLE))
    }

    pub fn load(path: &Path) -> Result<RuleTable, String> {
        let source = path.display().to_string();
        if !path.is_file() {
            return Err(format!("no rule table at {source}"));
        }
        let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {source}: {error}"))?;
        RuleTable::parse(&text, &source)
    }

    pub fn parse(text: &str, source: &str) -> Result<RuleTable, String> {
        let document: Value =
            serde_json::from_str(text).map_err(|error| format!("{source} is not a JSON rule table: {error}"))?;
        let rules = document
            .get("drc_rules")
            .and_then(Value::as_object)
            .ok_or_else(|| format!("{source} has no object drc_rules"))?
            .clone();
        Ok(RuleTable {
            source: source.to_string(),
            rules,
        })
    }

    /// The value of one key in whole nanometres.
    pub fn nanometres(&self, key: &str) -> Result<i64, String> {
        let value = self
            .rules
            .get(key)
            .ok_or_else(|| format!("{} has no rule {key} in drc_rules", self.source))?;
        let microns = value
            .as_f64()
            .ok_or_else(|| format!("rule {key} in {} reads {value}, not a number", self.source))?;
        let nanometres = microns * 1000.0;
        if !nanometres.is_finite() || nanometres < 0.0 || (nanometres - nanometres.round()).abs() > 1e-6 {
            return Err(format!(
                "rule {key} in {} reads {value}, not a whole number of nanometres of zero or more",
                self.source
            ));
        }
        Ok(nanometres.round() as i64)
    }
}

/// A rule with its value read from the table.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Limit {
    name: &'static str,
    value: i64,
}

impl Limit {
    fn read(rule: &RuleName, table: &RuleTable) -> Result<Limit, String> {
        Ok(Limit {
            name: rule.name,
            value: table.nanometres(rule.key)?,
        })
    }

    fn text(&self) -> String {
        format!("{} {} um", self.name, microns(self.value))
    }
}

struct MetalLimit {
    metal: Layer,
    sides: Limit,
    endcap: Option<Limit>,
}

impl MetalLimit {
    fn read(rule: &MetalRule, table: &RuleTable) -> Result<MetalLimit, String> {
        Ok(MetalLimit {
            metal: rule.metal,
            sides: Limit::read(&rule.sides, table)?,
            endcap: rule
                .endcap
                .as_ref()
                .map(|endcap| Limit::read(endcap, table))
                .transpose()?,
        })
    }

    fn text(&self) -> String {
        match &self.endcap {
            Some(endcap) => format!("{}, endcap {}", self.sides.text(), endcap.text()),
            None => self.sides.text(),
        }
    }
}

// MEASUREMENT

/// How far the search for an enclosure reaches beyond the cut.
const REACH: i64 = 10_000;
const BIN: i64 = 10_000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    West,
    East,
    South,
    North,
}

const SIDES: [Side; 4] = [Side::West, Side::East, Side::South, Side::North];

impl Side {
    fn name(self) -> &'static str {
        match self {
            Side::West => "west",
            Side::East => "east",
            Side::South => "south",
            Side::North => "north",
        }
    }

    fn extend(self, rect: &Rect, by: i64) -> Rect {
        match self {
            Side::West => Rect::new(rect.x0 - by, rect.y0, rect.x1, rect.y1),
            Side::East => Rect::new(rect.x0, rect.y0, rect.x1 + by, rect.y1),
            Side::South => Rect::new(rect.x0, rect.y0 - by, rect.x1, rect.y1),
            Side::North => Rect::new(rect.x0, rect.y0, rect.x1, rect.y1 + by),
        }
    }
}

/// How one metal encloses one cut.
#[derive(Clone, Debug, PartialEq, Eq)]
enum Enclosure {
    /// The enclosure on each side, in the order of SIDES, at most REACH.
    Inside([i64; 4]),
    /// How far the cut hangs past the metal on each side where it does, and the uncovered area.
    Partly {
        overhangs: Vec<(Side, i64)>,
        uncovered: i64,
    },
    Outside,
}

/// The union of all shapes of one metal.
struct Metal {
    layer: Layer,
    index: BinIndex,
}

impl Metal {
    fn new(layout: &FlatLayout, layer: Layer) -> Metal {
        Metal {
            layer,
            index: BinIndex::new(layout.on(layer), BIN),
        }
    }

    fn uncovered(&self, area: &Rect) -> Vec<Rect> {
        self.index.uncovered(area)
    }

    fn covers(&self, area: &Rect) -> bool {
        self.uncovered(area).is_empty()
    }

    /// The largest extension of the cut towards one side that the metal still covers, by bisection.
    fn reach(&self, cut: &Rect, side: Side) -> i64 {
        if self.covers(&side.extend(cut, REACH)) {
            return REACH;
        }
        let (mut covered, mut uncovered) = (0, REACH);
        while uncovered - covered > 1 {
            let middle = (covered + uncovered) / 2;
            if self.covers(&side.extend(cut, middle)) {
                covered = middle;
            } else {
                uncovered = middle;
            }
        }
        covered
    }

    fn enclose(&self, cut: &Rect) -> Enclosure {
        let pieces = self.uncovered(cut);
        if pieces.is_empty() {
            return Enclosure::Inside(SIDES.map(|side| self.reach(cut, side)));
        }
        let uncovered: i64 = pieces.iter().map(Rect::area).sum();
        if uncovered == cut.area() {
            return Enclosure::Outside;
        }
        // A piece that meets one edge of the cut but not the opposite one shows the cut hanging past that edge.
        let mut overhangs = Vec::new();
        for side in SIDES {
            let depth = pieces
                .iter()
                .filter_map(|piece| match side {
                    Side::West => (piece.x0 == cut.x0 && piece.x1 < cut.x1).then(|| piece.x1 - cut.x0),
                    Side::East => (piece.x1 == cut.x1 && piece.x0 > cut.x0).then(|| cut.x1 - piece.x0),
                    Side::South => (piece.y0 == cut.y0 && piece.y1 < cut.y1).then(|| piece.y1 - cut.y0),
                    Side::North => (piece.y1 == cut.y1 && piece.y0 > cut.y0).then(|| cut.y1 - piece.y0),
                })
                .max();
            if let Some(depth) = depth {
                overhangs.push((side, depth));
            }
        }
        Enclosure::Partly { overhangs, uncovered }
    }
}

// VERDICT

/// The worst shortfall against the limit, negative where the rule is broken. A cut partly
/// outside ranks below every cut inside, and a cut wholly outside below that.
fn margin(enclosure: &Enclosure, limit: &MetalLimit) -> (u8, i64) {
    match enclosure {
        Enclosure::Inside(values) => {
            let mut margin = values.iter().map(|value| value - limit.sides.value).min().unwrap();
            if let Some(endcap) = &limit.endcap {
                let pairs = values[0].min(values[1]).max(values[2].min(values[3]));
                margin = margin.min(pairs - endcap.value);
            }
            (2, margin)
        }
        Enclosure::Partly { uncovered, .. } => (1, -uncovered),
        Enclosure::Outside => (0, 0),
    }
}

fn findings(place: &str, enclosure: &Enclosure, limit: &MetalLimit) -> Vec<String> {
    let metal = limit.metal.name;
    let sides = &limit.sides;
    let asks_inside = format!("{} asks {} um inside", sides.name, microns(sides.value));
    match enclosure {
        Enclosure::Outside => vec![format!("{place} lies outside {metal}, {asks_inside}")],
        Enclosure::Partly { overhangs, uncovered } if overhangs.is_empty() => vec![format!(
            "{place} lies partly outside {metal} with {} um2 uncovered, {asks_inside}",
            square_microns(*uncovered)
        )],
        Enclosure::Partly { overhangs, .. } => overhangs
            .iter()
            .map(|(side, depth)| {
                format!(
                    "{place} hangs {} um past {metal} on the {}, {asks_inside}",
                    microns(*depth),
                    side.name()
                )
            })
            .collect(),
        Enclosure::Inside(values) => {
            let mut found: Vec<String> = SIDES
                .iter()
                .zip(values)
                .filter(|(_, value)| **value < sides.value)
                .map(|(side, value)| {
                    format!(
                        "{place} has {} um of {metal} on the {}, {} asks {} um",
                        microns(*value),
                        side.name(),
                        sides.name,
                        microns(sides.value)
                    )
                })
                .collect();
            if let Some(endcap) = &limit.endcap {
                let across = values[0].min(values[1]);
                let along = values[2].min(values[3]);
                if across.max(along) < endcap.value {
                    found.push(format!(
                        "{place} has no {metal} endcap, with at most {} um on west or east and {} um on south or \
                         north, {} asks {} um on two opposite sides",
                        microns(across),
                        microns(along),
                        endcap.name,
                        microns(endcap.value)
                    ));
                }
            }
            found
        }
    }
}

/// The metal of a list that encloses a cut best, with its enclosure.
fn best<'a>(cut: &Rect, metals: &'a [(Metal, MetalLimit)]) -> (&'a MetalLimit, Enclosure) {
    let mut chosen: Option<(&MetalLimit, Enclosure, (u8, i64))> = None;
    for (metal, limit) in metals {
        let enclosure = metal.enclose(cut);
        let score = margin(&enclosure, limit);
        if chosen.as_ref().is_none_or(|(_, _, best)| score > *best) {
            chosen = Some((limit, enclosure, score));
        }
    }
    let (limit, enclosure, _) = chosen.expect("every cut rule lists a metal on each side");
    (limit, enclosure)
}

// REPORT

/// The least enclosure that one side of a cut layer gets from its metals.
#[derive(Clone, Debug, PartialEq)]
pub struct MetalSummary {
    pub metals: String,
    pub rules: String,
    pub least: Option<i64>,
    pub not_inside: usize,
}

impl MetalSummary {
    fn new(metals: &[(Metal, MetalLimit)]) -> MetalSummary {
        let names: Vec<&str> = metals.iter().map(|(metal, _)| metal.layer.name).collect();
        let rules: Vec<String> = match metals {
            [(_, only)] => vec![only.text()],
            many => many
                .iter()
                .map(|(metal, limit)| format!("{} on {}", limit.text(), metal.layer.name))
                .collect(),
        };
        MetalSummary {
            metals: names.join(" or "),
            rules: rules.join(", "),
            least: None,
            not_inside: 0,
        }
    }

    fn add(&mut self, enclosure: &Enclosure) {
        match enclosure {
            Enclosure::Inside(values) => {
                let least = *values.iter().min().unwrap();
                self.least = Some(self.least.map_or(least, |known| known.min(least)));
            }
            _ => self.not_inside += 1,
        }
    }

    fn text(&self) -> String {
        let least = match (self.not_inside, self.least) {
            (0, Some(REACH)) => format!("{} um or more", microns(REACH)),
            (0, Some(least)) => format!("{} um", microns(least)),
            (1, _) => "below zero, with 1 cut not wholly inside".to_string(),
            (count, _) => format!("below zero, with {count} cuts not wholly inside"),
        };
        format!("least {} enclosure {least} ({})", self.metals, self.rules)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct LayerReport {
    pub cut: Layer,
    pub count: usize,
    pub below: MetalSummary,
    pub above: MetalSummary,
    pub unchecked: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CutReport {
    pub cell: String,
    pub layers: Vec<LayerReport>,
    pub violations: Vec<String>,
}

impl CutReport {
    pub fn passed(&self) -> bool {
        self.violations.is_empty() && !self.layers.is_empty() && self.layers.iter().all(|layer| layer.count > 0)
    }

    pub fn text(&self) -> String {
        let mut text = String::new();
        writeln!(text, "cell {}", self.cell).unwrap();
        for layer in &self.layers {
            writeln!(
                text,
                "{}: {} cuts, {}, {}",
                layer.cut.name,
                layer.count,
                layer.below.text(),
                layer.above.text()
            )
            .unwrap();
            for unchecked in &layer.unchecked {
                writeln!(text, "{}: {unchecked}", layer.cut.name).unwrap();
            }
        }
        for violation in &self.violations {
            writeln!(text, "{violation}").unwrap();
        }
        writeln!(text, "cut enclosure: {}", if self.passed() { "PASS" } else { "FAIL" }).unwrap();
        text
    }
}

// CHECK

/// Checks that every shape on each cut layer lies wholly inside a metal below and a metal above it,
/// with the enclosures of the kit's rule table. The kit's deck measures these rules with `enclosed`,
/// which sees only the cut edges inside the metal, so we measure how far the metal covers each cut.
pub fn check_cuts(layout: &FlatLayout, cuts: &[&CutRule], table: &RuleTable) -> Result<CutReport, String> {
    if cuts.is_empty() {
        return Err("no cut layer to check".into());
    }
    let mut report = CutReport {
        cell: layout.cell.clone(),
        layers: Vec::new(),
        violations: Vec::new(),
    };
    for rule in cuts {
        let read = |metals: &[MetalRule]| -> Result<Vec<(Metal, MetalLimit)>, String> {
            metals
                .iter()
                .map(|metal| Ok((Metal::new(layout, metal.metal), MetalLimit::read(metal, table)?)))
                .collect()
        };
        let below = read(rule.below)?;
        let above = read(rule.above)?;
        let mut shapes = layout.on(rule.cut).to_vec();
        if shapes.is_empty() {
            return Err(format!(
                "no {} shapes in {}, so nothing to check",
                rule.cut.name, layout.cell
            ));
        }
        shapes.sort_by_key(|shape| (shape.y0, shape.x0, shape.y1, shape.x1));

        let mut layer = LayerReport {
            cut: rule.cut,
            count: shapes.len(),
            below: MetalSummary::new(&below),
            above: MetalSummary::new(&above),
            unchecked: Vec::new(),
        };
        for metal in rule.below.iter().chain(rule.above) {
            if let Some(endcap) = metal.unkeyed_endcap {
                layer.unchecked.push(format!(
                    "{} endcap {endcap} not checked, since the rule table has no key for it",
                    metal.metal.name
                ));
            }
        }
        for cut in &shapes {
            let place = format!("{} cut at ({}, {}) um", rule.cut.name, microns(cut.x0), microns(cut.y0));
            for (metals, summary) in [(&below, &mut layer.below), (&above, &mut layer.above)] {
                let (limit, enclosure) = best(cut, metals);
                summary.add(&enclosure);
                report.violations.extend(findings(&place, &enclosure, limit));
            }
        }
        report.layers.push(layer);
    }
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TABLE: &str = r#"{"drc_rules": {"TV1_c": 0.1, "TV1_d": 0.42, "TV2_c": 0.5, "TV2_d": 0.5, "Vn_c": 0.005,
        "Vn_c1": 0.05, "Mn_c": 0.005, "Mim_d": 0.36, "Cnt_c": 0.07, "Cnt_d": 0.07, "M1_c": 0.0, "M1_c1": 0.05}}"#;

    fn table() -> RuleTable {
        RuleTable::parse(TABLE, "test table").unwrap()
    }

    fn layout(shapes: &[(Layer, Rect)]) -> FlatLayout {
        let mut layout = FlatLayout {
            cell: "probe".into(),
            ..Default::default()
        };
        for (layer, rect) in shapes {
            layout.rects.entry(*layer).or_default().push(*rect);
        }
        layout
    }

    fn check(shapes: &[(Layer, Rect)], cut: &str) -> CutReport {
        check_cuts(&layout(shapes), &[cut_rule(cut).unwrap()], &table()).unwrap()
    }

    /// A TopVia1 cut at the origin with the given Metal5 and TopMetal1 enclosures on every side.
    fn topvia1(metal5: i64, topmetal1: i64) -> CutReport {
        let cut = Rect::square(0, 0, 420);
        check(
            &[
                (TOPVIA1, cut),
                (METAL5, cut.grow(metal5)),
                (TOPMETAL1, cut.grow(topmetal1)),
            ],
            "TopVia1",
        )
    }

    /// A Via4 cut at the origin in Metal4 with (west and east, south and north) enclosures, and a wide Metal5.
    fn via4(across: i64, along: i64) -> CutReport {
        let cut = Rect::square(0, 0, 190);
        let metal4 = Rect::new(-across, -along, 190 + across, 190 + along);
        check(&[(VIA4, cut), (METAL4, metal4), (METAL5, cut.grow(500))], "Via4")
    }

    #[test]
    fn cut_exactly_at_the_rule_passes() {
        let report = topvia1(100, 420);
        assert!(report.passed(), "{}", report.text());
        assert!(
            report.text().contains(
                "TopVia1: 1 cuts, least Metal5 enclosure 0.100 um (TV1.c 0.100 um), \
                 least TopMetal1 enclosure 0.420 um (TV1.d 0.420 um)"
            ),
            "{}",
            report.text()
        );
    }

    #[test]
    fn lower_metal_five_nanometres_short_fails() {
        let report = topvia1(95, 420);
        assert!(!report.passed());
        assert_eq!(report.violations.len(), 4, "{}", report.text());
        assert!(report.violations[0].contains("has 0.095 um of Metal5 on the west, TV1.c asks 0.100 um"));
        assert!(report.text().ends_with("cut enclosure: FAIL\n"));
    }

    #[test]
    fn upper_metal_five_nanometres_short_fails() {
        let cut = Rect::square(0, 0, 420);
        let topmetal1 = Rect::new(-420, -420, 420 + 415, 420 + 420);
        let report = check(
            &[(TOPVIA1, cut), (METAL5, cut.grow(100)), (TOPMETAL1, topmetal1)],
            "TopVia1",
        );
        assert_eq!(
            report.violations,
            ["TopVia1 cut at (0.000, 0.000) um has 0.415 um of TopMetal1 on the east, TV1.d asks 0.420 um"]
        );
    }

    /// A TopVia2 cut at the origin with the given TopMetal1 and TopMetal2 enclosures on the (west, east) sides,
    /// and 0.5 um on the south and north.
    fn topvia2(topmetal1: (i64, i64), topmetal2: (i64, i64)) -> CutReport {
        let cut = Rect::square(0, 0, 900);
        let around = |(west, east): (i64, i64)| Rect::new(-west, -500, 900 + east, 1_400);
        check(
            &[(TOPVIA2, cut), (TOPMETAL1, around(topmetal1)), (TOPMETAL2, around(topmetal2))],
            "TopVia2",
        )
    }

    #[test]
    fn topvia2_exactly_at_both_rules_passes() {
        let report = topvia2((500, 500), (500, 500));
        assert!(report.passed(), "{}", report.text());
        assert!(
            report.text().contains(
                "TopVia2: 1 cuts, least TopMetal1 enclosure 0.500 um (TV2.c 0.500 um), \
                 least TopMetal2 enclosure 0.500 um (TV2.d 0.500 um)"
            ),
            "{}",
            report.text()
        );
    }

    #[test]
    fn topvia2_five_nanometres_short_on_either_metal_and_side_fails() {
        let cases = [
            ((495, 500), (500, 500), "has 0.495 um of TopMetal1 on the west, TV2.c asks 0.500 um"),
            ((500, 495), (500, 500), "has 0.495 um of TopMetal1 on the east, TV2.c asks 0.500 um"),
            ((500, 500), (495, 500), "has 0.495 um of TopMetal2 on the west, TV2.d asks 0.500 um"),
            ((500, 500), (500, 495), "has 0.495 um of TopMetal2 on the east, TV2.d asks 0.500 um"),
        ];
        for (topmetal1, topmetal2, message) in cases {
            let report = topvia2(topmetal1, topmetal2);
            assert_eq!(
                report.violations,
                [format!("TopVia2 cut at (0.000, 0.000) um {message}")],
                "{}",
                report.text()
            );
            assert!(report.text().ends_with("cut enclosure: FAIL\n"));
        }
    }

    #[test]
    fn topvia2_least_enclosure_is_the_smaller_in_either_order() {
        let west = Rect::square(0, 0, 900);
        let east = Rect::square(10_000, 0, 900);
        for (west_enclosure, east_enclosure) in [(530, 560), (560, 530)] {
            let text = check(
                &[
                    (TOPVIA2, west),
                    (TOPVIA2, east),
                    (TOPMETAL1, west.grow(west_enclosure)),
                    (TOPMETAL1, east.grow(east_enclosure)),
                    (TOPMETAL2, west.grow(west_enclosure + 80)),
                    (TOPMETAL2, east.grow(east_enclosure + 80)),
                ],
                "TopVia2",
            )
            .text();
            assert!(text.contains("least TopMetal1 enclosure 0.530 um"), "{text}");
            assert!(text.contains("least TopMetal2 enclosure 0.610 um"), "{text}");
        }
    }

    #[test]
    fn topvia2_on_metal5_instead_of_topmetal1_fails() {
        let cut = Rect::square(0, 0, 900);
        let report = check(
            &[(TOPVIA2, cut), (METAL5, cut.grow(500)), (TOPMETAL2, cut.grow(500))],
            "TopVia2",
        );
        assert_eq!(
            report.violations,
            ["TopVia2 cut at (0.000, 0.000) um lies outside TopMetal1, TV2.c asks 0.500 um inside"]
        );
    }

    #[test]
    fn topvia2_hanging_past_topmetal2_fails() {
        let cut = Rect::square(0, 0, 900);
        let topmetal2 = Rect::new(-500, -500, 700, 1_400);
        let report = check(
            &[(TOPVIA2, cut), (TOPMETAL1, cut.grow(500)), (TOPMETAL2, topmetal2)],
            "TopVia2",
        );
        assert_eq!(
            report.violations,
            ["TopVia2 cut at (0.000, 0.000) um hangs 0.200 um past TopMetal2 on the east, TV2.d asks 0.500 um inside"]
        );
    }

    #[test]
    fn topvia2_without_its_keys_is_an_error() {
        let cut = Rect::square(0, 0, 900);
        let shapes = [(TOPVIA2, cut), (TOPMETAL1, cut.grow(500)), (TOPMETAL2, cut.grow(500))];
        let rule = cut_rule("TopVia2").unwrap();
        for (text, key) in [
            (r#"{"drc_rules": {"TV2_d": 0.5}}"#, "TV2_c"),
            (r#"{"drc_rules": {"TV2_c": 0.5}}"#, "TV2_d"),
        ] {
            let table = RuleTable::parse(text, "short table").unwrap();
            let error = check_cuts(&layout(&shapes), &[rule], &table).unwrap_err();
            assert_eq!(error, format!("short table has no rule {key} in drc_rules"));
        }
        let error = check_cuts(&layout(&[(TOPMETAL2, cut)]), &[rule], &table()).unwrap_err();
        assert_eq!(error, "no TopVia2 shapes in probe, so nothing to check");
    }

    #[test]
    fn endcap_on_either_pair_of_sides_passes() {
        for (across, along) in [(50, 5), (5, 50)] {
            let report = via4(across, along);
            assert!(report.passed(), "{across} {along}: {}", report.text());
        }
    }

    #[test]
    fn endcap_short_in_either_orientation_fails() {
        for (across, along) in [(45, 5), (5, 45)] {
            let report = via4(across, along);
            assert_eq!(report.violations.len(), 1, "{}", report.text());
            assert!(
                report.violations[0].contains("has no Metal4 endcap"),
                "{}",
                report.text()
            );
            assert!(
                report.violations[0].contains("V4.c1 asks 0.050 um"),
                "{}",
                report.text()
            );
        }
    }

    #[test]
    fn endcap_on_two_adjacent_sides_fails() {
        let cut = Rect::square(0, 0, 190);
        let metal4 = Rect::new(-50, -50, 195, 195);
        let report = check(&[(VIA4, cut), (METAL4, metal4), (METAL5, cut.grow(500))], "Via4");
        assert_eq!(report.violations.len(), 1, "{}", report.text());
        assert!(report.text().contains("has no Metal4 endcap"));
    }

    #[test]
    fn upper_endcap_without_a_key_is_named_as_unchecked() {
        let report = via4(50, 5);
        assert!(report
            .text()
            .contains("Via4: Metal5 endcap M5.c1 not checked, since the rule table has no key for it"));
    }

    #[test]
    fn cut_straddling_two_touching_rectangles_passes() {
        let cut = Rect::square(0, 0, 420);
        let west = Rect::new(-500, -500, 200, 920);
        let east = Rect::new(200, -500, 920, 920);
        let report = check(
            &[
                (TOPVIA1, cut),
                (METAL5, west),
                (METAL5, east),
                (TOPMETAL1, cut.grow(420)),
            ],
            "TopVia1",
        );
        assert!(report.passed(), "{}", report.text());
        assert!(
            report.text().contains("least Metal5 enclosure 0.500 um"),
            "{}",
            report.text()
        );
    }

    #[test]
    fn cut_over_a_slot_between_two_rectangles_fails() {
        let cut = Rect::square(0, 0, 420);
        let west = Rect::new(-500, -500, 200, 920);
        let east = Rect::new(210, -500, 920, 920);
        let report = check(
            &[
                (TOPVIA1, cut),
                (METAL5, west),
                (METAL5, east),
                (TOPMETAL1, cut.grow(420)),
            ],
            "TopVia1",
        );
        assert_eq!(
            report.violations,
            [
                "TopVia1 cut at (0.000, 0.000) um lies partly outside Metal5 with 0.004200 um2 uncovered, \
              TV1.c asks 0.100 um inside"
            ]
        );
    }

    #[test]
    fn cut_hanging_past_its_metal_fails() {
        let cut = Rect::square(1_000, 0, 420);
        let metal5 = Rect::new(-500, -500, 1_210, 920);
        let report = check(
            &[(TOPVIA1, cut), (METAL5, metal5), (TOPMETAL1, cut.grow(420))],
            "TopVia1",
        );
        assert_eq!(
            report.violations,
            ["TopVia1 cut at (1.000, 0.000) um hangs 0.210 um past Metal5 on the east, TV1.c asks 0.100 um inside"]
        );
        assert!(report
            .text()
            .contains("least Metal5 enclosure below zero, with 1 cut not wholly inside"));
    }

    #[test]
    fn cut_outside_its_metal_fails() {
        let cut = Rect::square(0, 0, 420);
        let report = check(&[(VMIM, cut), (TOPMETAL1, cut.grow(420))], "Vmim");
        assert_eq!(
            report.violations,
            ["Vmim cut at (0.000, 0.000) um lies outside MIM, MIM.d asks 0.360 um inside"]
        );
    }

    #[test]
    fn least_enclosure_is_the_smaller_in_either_order() {
        let west = Rect::square(0, 0, 420);
        let east = Rect::square(5_000, 0, 420);
        for (west_enclosure, east_enclosure) in [(430, 450), (450, 430)] {
            let text = check(
                &[
                    (TOPVIA1, west),
                    (TOPVIA1, east),
                    (METAL5, Rect::new(-700, -700, 5_920, 1_120)),
                    (TOPMETAL1, west.grow(west_enclosure)),
                    (TOPMETAL1, east.grow(east_enclosure)),
                ],
                "TopVia1",
            )
            .text();
            assert!(text.contains("least Metal5 enclosure 0.500 um"), "{text}");
            assert!(text.contains("least TopMetal1 enclosure 0.430 um"), "{text}");
        }
    }

    #[test]
    fn better_of_two_lower_metals_is_chosen_in_either_order() {
        let cut = Rect::square(0, 0, 160);
        let metal1 = (METAL1, cut.grow(60));
        let tight = cut.grow(30);
        let wide = cut.grow(90);
        for (activ, gatpoly) in [(tight, wide), (wide, tight)] {
            let report = check(&[(CONT, cut), (ACTIV, activ), (GATPOLY, gatpoly), metal1], "Cont");
            assert!(report.passed(), "{}", report.text());
            assert!(
                report.text().contains("least Activ or GatPoly enclosure 0.090 um"),
                "{}",
                report.text()
            );
        }
        let report = check(&[(CONT, cut), (ACTIV, tight), metal1], "Cont");
        assert!(report.violations[0].contains("0.030 um of Activ"), "{}", report.text());
    }

    #[test]
    fn layer_without_shapes_is_an_error() {
        let error = check_cuts(
            &layout(&[(METAL5, Rect::square(0, 0, 1_000))]),
            &[cut_rule("TopVia1").unwrap()],
            &table(),
        )
        .unwrap_err();
        assert_eq!(error, "no TopVia1 shapes in probe, so nothing to check");
    }

    #[test]
    fn unknown_cut_layer_is_an_error() {
        assert!(cut_rule("Via9").is_err());
        assert!(cut_rule("Metal5").is_err());
        assert!(cut_rule("TopVia3").is_err());
        assert!(cut_rule("TopMetal2").is_err());
    }

    #[test]
    fn missing_key_is_an_error() {
        let table = RuleTable::parse(r#"{"drc_rules": {"TV1_c": 0.1}}"#, "short table").unwrap();
        let cut = Rect::square(0, 0, 420);
        let shapes = [(TOPVIA1, cut), (METAL5, cut.grow(100)), (TOPMETAL1, cut.grow(420))];
        let error = check_cuts(&layout(&shapes), &[cut_rule("TopVia1").unwrap()], &table).unwrap_err();
        assert_eq!(error, "short table has no rule TV1_d in drc_rules");
    }

    #[test]
    fn garbled_table_is_an_error() {
        assert!(RuleTable::parse(&TABLE[..TABLE.len() / 2], "cut table").is_err());
        assert!(RuleTable::parse("TV1_c = 0.1", "text table").is_err());
        assert!(RuleTable::parse(r#"{"rules": {"TV1_c": 0.1}}"#, "other table").is_err());
        let odd = RuleTable::parse(
            r#"{"drc_rules": {"TV1_c": "0.1", "TV1_d": -0.42, "Vn_c": 0.0051}}"#,
            "odd table",
        )
        .unwrap();
        assert!(odd.nanometres("TV1_c").unwrap_err().contains("not a number"));
        assert!(odd.nanometres("TV1_d").is_err());
        assert!(odd.nanometres("Vn_c").is_err());
    }

    #[test]
    fn table_values_become_nanometres() {
        let table = table();
        assert_eq!(table.nanometres("TV1_d"), Ok(420));
        assert_eq!(table.nanometres("TV2_c"), Ok(500));
        assert_eq!(table.nanometres("Vn_c"), Ok(5));
        assert_eq!(table.nanometres("M1_c"), Ok(0));
    }
}
