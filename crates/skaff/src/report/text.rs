//! A printed text whose numbers are figures: literal text and figures in order. A figure keeps
//! its full value, how it is printed and how far a committed copy of it may be: the comparison
//! of a committed text with a fresh one walks both, the literal text word for word and each
//! figure within its gate.

use std::ops::Range;

/// What a figure is, which says how far a committed copy may be from the fresh value.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// A simulated or drawn value: within `rel` of the fresh value.
    Measured,
    /// A quotient of two measured values, each of which may move by `rel`: within 2 `rel`.
    Ratio,
    /// (a / b - 1) x 100 of two measured values: within 2 `rel` x a / b x 100 points.
    PercentOver,
    /// Runs, sites, devices, failures: exact.
    Count,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    /// What it is, as an error names it: "clk-to-Q rise 0.3 V, skaff_dfr_1".
    pub name: String,
    pub value: f64,
    pub decimals: usize,
    /// Printed with its sign (+23).
    pub signed: bool,
    pub kind: Kind,
}

impl Figure {
    pub fn measured(name: impl Into<String>, value: f64, decimals: usize) -> Figure {
        Figure { name: name.into(), value, decimals, signed: false, kind: Kind::Measured }
    }
    pub fn ratio(name: impl Into<String>, a: f64, b: f64) -> Figure {
        Figure { name: name.into(), value: a / b, decimals: 2, signed: false, kind: Kind::Ratio }
    }
    /// (a / b - 1) x 100, printed with its sign and no decimals.
    pub fn percent_over(name: impl Into<String>, a: f64, b: f64) -> Figure {
        Figure { name: name.into(), value: (a / b - 1.0) * 100.0, decimals: 0, signed: true, kind: Kind::PercentOver }
    }
    /// 100 a / b, a share (sigma over mean), no decimals.
    pub fn percent_of(name: impl Into<String>, a: f64, b: f64) -> Figure {
        Figure { name: name.into(), value: 100.0 * a / b, decimals: 0, signed: false, kind: Kind::Ratio }
    }
    pub fn count(name: impl Into<String>, n: usize) -> Figure {
        Figure { name: name.into(), value: n as f64, decimals: 0, signed: false, kind: Kind::Count }
    }

    pub fn printed(&self) -> String {
        if self.signed {
            format!("{:+.*}", self.decimals, self.value)
        } else {
            format!("{:.*}", self.decimals, self.value)
        }
    }

    /// How far a committed value may be from the fresh one, before its rounding.
    pub fn allowed(&self, rel: f64) -> f64 {
        match self.kind {
            Kind::Measured => rel * self.value.abs(),
            Kind::Ratio => 2.0 * rel * self.value.abs(),
            Kind::PercentOver => 2.0 * rel * (100.0 + self.value).abs(),
            Kind::Count => 0.0,
        }
    }
}

/// Decimals that print `v` with `significant` digits (at least none).
pub fn decimals_for(v: f64, significant: usize) -> usize {
    if v == 0.0 || !v.is_finite() {
        return 0;
    }
    let magnitude = v.abs().log10().floor() as i64 + 1;
    (significant as i64 - magnitude).max(0) as usize
}

#[derive(Clone, Debug, PartialEq)]
pub enum Piece {
    Text(String),
    Figure(Figure),
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Text {
    pub pieces: Vec<Piece>,
}

/// Where a figure sits in a committed text, and the number found there.
#[derive(Clone, Debug)]
pub struct Found {
    pub figure: Figure,
    pub span: Range<usize>,
    pub committed: f64,
    /// Decimals of the committed number (its rounding).
    pub decimals: usize,
}

impl Found {
    /// The miss, when the committed number is further from the fresh value than the figure
    /// allows plus half a unit of its last printed digit.
    pub fn miss(&self, rel: f64, what: &str) -> Option<String> {
        let f = &self.figure;
        let diff = (self.committed - f.value).abs();
        let ok = match f.kind {
            Kind::Count => self.decimals == 0 && diff == 0.0,
            _ => diff <= f.allowed(rel) + 0.5 * 10f64.powi(-(self.decimals as i32)) + 1e-12,
        };
        if ok {
            return None;
        }
        let gate = match f.kind {
            Kind::Count => "exact".to_string(),
            _ => format!("gate {} ({} allowed)", rel_words(f.kind, rel), fmt_g(f.allowed(rel))),
        };
        Some(format!("{what}: {}: committed {}, the fresh run measures {} ({gate})", f.name, fmt_g(self.committed), fmt_g(f.value)))
    }
}

fn rel_words(kind: Kind, rel: f64) -> String {
    match kind {
        Kind::Measured => format!("{}%", rel * 100.0),
        Kind::Ratio => format!("2 x {}% for a ratio", rel * 100.0),
        Kind::PercentOver => format!("2 x {}% of the ratio for a percentage", rel * 100.0),
        Kind::Count => "exact".into(),
    }
}

/// A number with enough digits to show a 1% step.
fn fmt_g(v: f64) -> String {
    format!("{:.*}", decimals_for(v, 6), v)
}

impl Text {
    /// Appends `template`, each `@` replaced by the next figure of `figures` (all used). `@`
    /// marks a figure so that templates can be built with format!.
    pub fn push(&mut self, template: &str, figures: impl IntoIterator<Item = Figure>) -> &mut Self {
        let mut figures = figures.into_iter();
        let mut parts = template.split('@');
        if let Some(first) = parts.next() {
            self.text(first);
        }
        for part in parts {
            let f = figures.next().unwrap_or_else(|| panic!("text template '{template}' has more @ than figures"));
            self.pieces.push(Piece::Figure(f));
            self.text(part);
        }
        assert!(figures.next().is_none(), "text template '{template}' has fewer @ than figures");
        self
    }

    /// Appends literal text.
    pub fn text(&mut self, s: &str) -> &mut Self {
        if !s.is_empty() {
            match self.pieces.last_mut() {
                Some(Piece::Text(t)) => t.push_str(s),
                _ => self.pieces.push(Piece::Text(s.to_string())),
            }
        }
        self
    }

    pub fn line(&mut self, template: &str, figures: impl IntoIterator<Item = Figure>) -> &mut Self {
        self.push(template, figures).text("\n")
    }

    pub fn append(&mut self, other: &Text) -> &mut Self {
        for p in &other.pieces {
            match p {
                Piece::Text(t) => {
                    self.text(t);
                }
                Piece::Figure(f) => self.pieces.push(Piece::Figure(f.clone())),
            }
        }
        self
    }

    pub fn render(&self) -> String {
        self.pieces
            .iter()
            .map(|p| match p {
                Piece::Text(t) => t.clone(),
                Piece::Figure(f) => f.printed(),
            })
            .collect()
    }

    pub fn figures(&self) -> impl Iterator<Item = &Figure> {
        self.pieces.iter().filter_map(|p| match p {
            Piece::Figure(f) => Some(f),
            _ => None,
        })
    }

    /// Walks `committed` along this text: the literal text must be the same, and a number must
    /// stand where each figure stands. Gives every figure found, or the first place where the
    /// texts differ (`what`, line, both lines).
    pub fn read(&self, committed: &str, what: &str) -> Result<Vec<Found>, String> {
        let fresh = self.render();
        let (mut at, mut fresh_at) = (0, 0);
        let mut found = Vec::new();
        for p in &self.pieces {
            match p {
                Piece::Text(t) => {
                    let common = committed[at..].bytes().zip(t.bytes()).take_while(|(a, b)| a == b).count();
                    if common < t.len() {
                        return Err(differs(what, committed, at + common, &fresh, fresh_at + common));
                    }
                    at += t.len();
                    fresh_at += t.len();
                }
                Piece::Figure(f) => {
                    let len = number_len(&committed[at..]);
                    let token = &committed[at..at + len];
                    let Ok(v) = token.parse::<f64>() else {
                        return Err(format!("{}; no number where the fresh run prints {} ({})", differs(what, committed, at, &fresh, fresh_at), f.printed(), f.name));
                    };
                    let decimals = token.split_once('.').map(|(_, d)| d.len()).unwrap_or(0);
                    found.push(Found { figure: f.clone(), span: at..at + len, committed: v, decimals });
                    at += len;
                    fresh_at += f.printed().len();
                }
            }
        }
        if at != committed.len() {
            return Err(differs(what, committed, at, &fresh, fresh_at));
        }
        Ok(found)
    }

    /// Every way `committed` differs from this text beyond the gate `rel`, one line each
    /// (empty: it passes).
    pub fn misses(&self, committed: &str, rel: f64, what: &str) -> Vec<String> {
        match self.read(committed, what) {
            Err(e) => vec![e],
            Ok(found) => found.iter().filter_map(|f| f.miss(rel, what)).collect(),
        }
    }
}

/// The length of the number at the start of `s`: a sign, digits, a point and digits.
fn number_len(s: &str) -> usize {
    let b = s.as_bytes();
    let mut i = 0;
    if i < b.len() && (b[i] == b'+' || b[i] == b'-') {
        i += 1;
    }
    let digits = |i: &mut usize| {
        let start = *i;
        while *i < b.len() && b[*i].is_ascii_digit() {
            *i += 1;
        }
        *i > start
    };
    if !digits(&mut i) {
        return 0;
    }
    if i + 1 < b.len() && b[i] == b'.' && b[i + 1].is_ascii_digit() {
        i += 1;
        digits(&mut i);
    }
    i
}

/// "what line N differs: committed `...`, the fresh run prints `...`".
fn differs(what: &str, committed: &str, at: usize, fresh: &str, fresh_at: usize) -> String {
    let line_of = |s: &str, at: usize| {
        let mut at = at.min(s.len());
        while !s.is_char_boundary(at) {
            at -= 1;
        }
        let start = s[..at].rfind('\n').map(|i| i + 1).unwrap_or(0);
        let end = s[at..].find('\n').map(|i| at + i).unwrap_or(s.len());
        (s[..start].matches('\n').count() + 1, s[start..end].to_string())
    };
    let (n, c) = line_of(committed, at);
    let (_, f) = line_of(fresh, fresh_at);
    format!("{what} line {n} differs from the fresh run:\n  committed: {c}\n  fresh:     {f}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Text {
        let mut t = Text::default();
        t.line("| rise | @ ns (@ runs) | @ |", [Figure::measured("rise", 681.034, 1), Figure::count("runs", 200), Figure::percent_over("over", 681.034, 560.6)]);
        t.line("ratio @, share @%", [Figure::ratio("ratio", 0.52, 1.0), Figure::percent_of("share", 13.0, 100.0)]);
        t
    }

    #[test]
    fn the_fresh_text_passes_and_a_word_changed_fails() {
        let t = sample();
        let fresh = t.render();
        assert_eq!(fresh, "| rise | 681.0 ns (200 runs) | +21 |\nratio 0.52, share 13%\n");
        assert!(t.misses(&fresh, 0.01, "x.md").is_empty());
        let e = t.misses(&fresh.replace("runs", "run"), 0.01, "x.md");
        assert!(e.len() == 1 && e[0].contains("x.md line 1"), "{e:?}");
        let e = t.misses(&format!("{fresh}more\n"), 0.01, "x.md");
        assert!(e.len() == 1 && e[0].contains("line 3"), "{e:?}");
        let e = t.misses(&fresh.replace("681.0", "n/a"), 0.01, "x.md");
        assert!(e.len() == 1 && e[0].contains("no number") && e[0].contains("rise"), "{e:?}");
    }

    /// Each figure moved just past its gate fails naming it; just inside passes.
    #[test]
    fn every_figure_fails_just_past_its_gate() {
        let t = sample();
        let fresh = t.render();
        let found = t.read(&fresh, "x.md").unwrap();
        for f in &found {
            let planted = |v: f64, decimals: usize| format!("{}{:.*}{}", &fresh[..f.span.start], decimals, v, &fresh[f.span.end..]);
            if f.figure.kind == Kind::Count {
                assert!(!t.misses(&planted(f.figure.value + 1.0, 0), 0.01, "x.md").is_empty());
                assert!(!t.misses(&planted(f.figure.value, 1), 0.01, "x.md").is_empty(), "a count with decimals");
                continue;
            }
            let d = f.figure.allowed(0.01);
            let e = t.misses(&planted(f.figure.value + 1.01 * d, f.figure.decimals + 3), 0.01, "x.md");
            assert!(e.len() == 1 && e[0].contains(&f.figure.name), "{}: {e:?}", f.figure.name);
            assert!(t.misses(&planted(f.figure.value - 0.9 * d, f.figure.decimals + 3), 0.01, "x.md").is_empty(), "{}", f.figure.name);
        }
    }

    #[test]
    fn decimals_follow_significant_digits() {
        assert_eq!(decimals_for(17.43, 3), 1);
        assert_eq!(decimals_for(281.2, 3), 0);
        assert_eq!(decimals_for(1.874, 3), 2);
        assert_eq!(decimals_for(0.0421, 2), 3);
    }
}
